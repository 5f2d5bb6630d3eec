# ------------------------------------------------------------------------------
# test_prediction.py: gm/ID lookups judged against operating points
# ------------------------------------------------------------------------------
import math

import pytest

from llascasizer import prediction, tables
from llascasizer.prediction import Device, PredictionError

NMOS = Device("tt_n1", "tt", "nmos", 2.0, 2, 0.3, 0.4625, 0.625, 0.1)
PMOS = Device("tt_p1", "tt", "pmos", 5.0, 3, 0.65, 0.5625, 0.475, 0.5)


class StandInKit:
    name = "nokit"

    def model_lines(self, corner):
        return [f".lib /nokit/cornerMOSlv.lib mos_{corner}", ".lib /nokit/cornerCAP.lib cap_typ"]


def op_log(name, **values):
    figures = {"gm": "2.5e-05", "gds": "4e-07", "cgg": "1.2e-15", "cgsol": "3e-16", "cgdol": "2e-16",
               "vdss": "0.21"}
    figures.update(values)
    return "".join(f"op.{name}.{key} = {value}\n" for key, value in figures.items() if value is not None)


# ------------------------------------------------------------------------------
# worst error and misses
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("found, expected", [
    ({"a": {"gm": 0.05}, "b": {"gm": 0.2}}, ("b", "gm", 0.2)),
    ({"b": {"gm": 0.2}, "a": {"gm": 0.05}}, ("b", "gm", 0.2)),
    ({"a": {"gm": 0.01, "gds": 0.3, "ft": 0.02}}, ("a", "gds", 0.3)),
    ({"a": {"ft": 0.02, "gds": 0.01, "gm": 0.3}}, ("a", "gm", 0.3)),
    ({"a": {"gm": 0.2, "gds": -0.3}}, ("a", "gds", -0.3)),
    ({"a": {"gds": -0.3}, "b": {"gm": 0.2}}, ("a", "gds", -0.3)),
    ({"b": {"gm": 0.2}, "a": {"gds": -0.3}}, ("a", "gds", -0.3)),
])
def test_worst_is_largest_magnitude(found, expected):
    assert prediction.worst(found) == expected


def test_worst_of_nothing_fails():
    with pytest.raises(PredictionError):
        prediction.worst({})


@pytest.mark.parametrize("error, missed", [
    (0.1001, True), (-0.1001, True), (0.0999, False), (-0.0999, False), (0.10, False), (-0.10, False),
])
def test_miss_limit(error, missed):
    found = {"a": {"gm": 0.0, "gds": error, "ft": 0.01}}
    assert ("a" in prediction.misses(found)) is missed


# ------------------------------------------------------------------------------
# judging against the open-items list
# ------------------------------------------------------------------------------
FOUND = {"a": {"gm": 0.2, "gds": 0.0, "ft": 0.0}, "b": {"gm": 0.01, "gds": -0.02, "ft": 0.0}}


def test_unlisted_miss_is_reported():
    assert prediction.judge(FOUND, set()) == (["a"], [])


def test_listed_miss_is_accepted():
    assert prediction.judge(FOUND, {"a"}) == ([], [])


def test_listed_device_within_limit_is_stale():
    assert prediction.judge(FOUND, {"a", "b"}) == ([], ["b"])


def test_listed_unknown_device_is_stale():
    assert prediction.judge(FOUND, {"a", "tt_n9"}) == ([], ["tt_n9"])


def test_listed_rows_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(
        "# open items\n"
        "\n"
        "sca_channel:spec:inl               the inl bench is not built\n"
        "llascasizer:gmid_prediction:tt_n1  gds misses near saturation\n"
        "llascasizer:gmid_prediction:ss_p2\tfT misses at long L\n"
        "llascasizer:other_check:ff_n1      another item\n"
        "  note llascasizer:gmid_prediction:sf_n2\n")
    assert prediction.listed(pending) == {"tt_n1", "ss_p2"}


@pytest.mark.parametrize("row", ["llascasizer:gmid_prediction:  a reason", "llascasizer:gmid_prediction:tt_n1"])
def test_garbled_pending_row_fails(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    with pytest.raises(PredictionError, match="row"):
        prediction.listed(pending)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(PredictionError, match="missing"):
        prediction.listed(tmp_path / "pending")


# ------------------------------------------------------------------------------
# operating-point logs
# ------------------------------------------------------------------------------
def test_figures_are_read():
    found = prediction.figures(op_log("tt_n1") + op_log("tt_p1", gm="1e-05"), [NMOS, PMOS])
    assert found["tt_n1"]["gm"] == 2.5e-05 and found["tt_n1"]["gds"] == 4e-07
    assert found["tt_p1"]["gm"] == 1e-05
    assert found["tt_n1"]["ft"] == pytest.approx(2.5e-05 / (2 * math.pi * (1.2e-15 + 3e-16 + 2e-16)))
    assert found["tt_n1"]["vdss"] == 0.21


@pytest.mark.parametrize("value", ["gm", "gds", "cgg", "cgsol", "cgdol", "vdss"])
def test_missing_figure_fails(value):
    with pytest.raises(PredictionError, match=f"tt_n1.{value}"):
        prediction.figures(op_log("tt_n1", **{value: None}), [NMOS])


def test_missing_device_fails():
    with pytest.raises(PredictionError, match="tt_p1"):
        prediction.figures(op_log("tt_n1"), [NMOS, PMOS])


@pytest.mark.parametrize("value", ["abc", "nan", "", "1e-5 2e-5"])
def test_garbled_figure_fails(value):
    with pytest.raises(PredictionError):
        prediction.figures(op_log("tt_n1", gds=value), [NMOS])


def test_ngspice_error_line_fails():
    log = op_log("tt_n1") + "Error: no such vector @n.x0.nsg13_lv_nmos[gm]\n"
    with pytest.raises(PredictionError, match="no such vector"):
        prediction.figures(log, [NMOS])


def test_zero_capacitance_fails_as_prediction_error():
    with pytest.raises(PredictionError):
        prediction.figures(op_log("tt_n1", cgg="0", cgsol="0", cgdol="0"), [NMOS])


# ------------------------------------------------------------------------------
# relative errors
# ------------------------------------------------------------------------------
def test_error_is_prediction_over_simulation_less_one():
    predicted = {"a": {"gm": 1.2, "gds": 1.0, "ft": 3.0, "vdss": 0.22}}
    simulated = {"a": {"gm": 1.0, "gds": 1.25, "ft": 3.0, "vdss": 0.2}}
    found = prediction.errors(predicted, simulated)
    assert found["a"]["gm"] == pytest.approx(0.2)
    assert found["a"]["gds"] == pytest.approx(-0.2)
    assert found["a"]["ft"] == 0.0
    assert found["a"]["vdss"] == pytest.approx(0.1)


@pytest.mark.parametrize("vdss, missed", [(0.2201, True), (0.1799, True), (0.2199, False), (0.1801, False)])
def test_saturation_voltage_miss_limit(vdss, missed):
    figures = {"gm": 1.0, "gds": 1.0, "ft": 1.0}
    found = prediction.errors({"a": {**figures, "vdss": vdss}}, {"a": {**figures, "vdss": 0.2}})
    assert ("a" in prediction.misses(found)) is missed


@pytest.mark.parametrize("figure", ["gds", "vdss"])
@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_simulated_value_not_positive_fails(value, figure):
    simulated = {"a": {"gm": 1.0, "gds": 1.0, "ft": 1.0, "vdss": 0.2, figure: value}}
    with pytest.raises(PredictionError, match=figure):
        prediction.errors({"a": {"gm": 1.0, "gds": 1.0, "ft": 1.0, "vdss": 0.2}}, simulated)


def test_device_without_prediction_fails():
    with pytest.raises(PredictionError, match="b"):
        prediction.errors({"a": {"gm": 1.0, "gds": 1.0, "ft": 1.0, "vdss": 0.2}},
                          {"b": {"gm": 1.0, "gds": 1.0, "ft": 1.0, "vdss": 0.2}})


@pytest.mark.parametrize("figure", ["ft", "vdss"])
@pytest.mark.parametrize("side", ["predicted", "simulated"])
def test_missing_figure_of_a_device_fails(side, figure):
    figures = {"a": {"gm": 1.0, "gds": 1.0, "ft": 1.0, "vdss": 0.2}}
    lacking = {"a": {name: value for name, value in figures["a"].items() if name != figure}}
    pair = (lacking, figures) if side == "predicted" else (figures, lacking)
    with pytest.raises(PredictionError, match=figure):
        prediction.errors(*pair)


def test_device_without_simulation_fails():
    figures = {"gm": 1.0, "gds": 1.0, "ft": 1.0, "vdss": 0.2}
    with pytest.raises(PredictionError):
        prediction.errors({"a": figures, "b": figures}, {"a": figures})


# ------------------------------------------------------------------------------
# test devices
# ------------------------------------------------------------------------------
def device_value(device, axis):
    if axis == "wf_um":
        return device.w_um / device.fingers
    return getattr(device, axis)


def test_device_list_covers_corners():
    names = [device.name for device in prediction.DEVICES]
    assert len(names) >= 20 and len(set(names)) == len(names)
    assert {device.corner for device in prediction.DEVICES} == set(tables.CORNERS)
    assert {device.kind for device in prediction.DEVICES} == set(tables.KINDS)


@pytest.mark.parametrize("device", prediction.DEVICES, ids=lambda device: device.name)
def test_device_has_fingers_and_body_bias(device):
    assert isinstance(device.fingers, int) and device.fingers > 1
    assert device.vsb > 0


@pytest.mark.parametrize("axis", [
    "l_um", "wf_um", "vsb", "vds", "vgs"])
def test_devices_lie_between_grid_points(axis):
    grid = tables.GRID[axis]
    for device in prediction.DEVICES:
        value = device_value(device, axis)
        assert grid[0] < value < grid[-1], device.name
        assert min(abs(value - node) for node in grid) > 1e-9, device.name


# ------------------------------------------------------------------------------
# operating-point deck
# ------------------------------------------------------------------------------
def test_deck_signs_follow_device_kind():
    lines = prediction.deck("tt", [NMOS, PMOS], StandInKit()).splitlines()
    assert {"vg0 g0 0 0.4625", "vd0 d0 0 0.625", "vb0 b0 0 -0.1"} <= set(lines)
    assert {"vg1 g1 0 -0.5625", "vd1 d1 0 -0.475", "vb1 b1 0 0.5"} <= set(lines)


def test_deck_instances_carry_finger_count():
    lines = prediction.deck("tt", [NMOS, PMOS], StandInKit()).splitlines()
    assert "x0 d0 g0 0 b0 sg13_lv_nmos w=2u l=0.3u ng=2" in lines
    assert "x1 d1 g1 0 b1 sg13_lv_pmos w=5u l=0.65u ng=3" in lines


@pytest.mark.parametrize("corner, process, temp", [
    ("tt", "tt", "27"), ("ss", "ss", "85"), ("ff", "ff", "-20"), ("ss_cold", "ss", "-20")])
def test_deck_runs_one_thread_at_corner_temperature(corner, process, temp):
    lines = prediction.deck(corner, [NMOS], StandInKit()).splitlines()
    assert "set num_threads=1" in lines and f".temp {temp}" in lines
    assert f".lib /nokit/cornerMOSlv.lib mos_{process}" in lines


def test_deck_of_unknown_corner_fails():
    with pytest.raises(tables.TableError, match="ss_hot"):
        prediction.deck("ss_hot", [NMOS], StandInKit())


def test_deck_prints_every_value():
    text = prediction.deck("tt", [NMOS, PMOS], StandInKit())
    for device in (NMOS, PMOS):
        for value in prediction.OP_VALUES:
            assert f'echo "op.{device.name}.{value} = $&v"' in text
    assert "let v = @n.x1.nsg13_lv_pmos[cgdol]" in text
