# ------------------------------------------------------------------------------
# test_tables.py: gm/ID table files and lookups
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from llascasizer import tables
from llascasizer.tables import TableError

CASES = Path(__file__).parent / "cases" / "tables"
BUILT = Path(__file__).resolve().parents[1] / "build" / "tables"
KIT_TEXT = "nokit 1.0; models:0000"

# small grid of the synthetic table
GRID = {
    "l_um":  (0.13, 0.2, 0.5, 1.0, 2.0),
    "wf_um": (0.3, 1.0, 3.0, 10.0),
    "vsb":   (0.0, 0.4, 0.8, 1.2),
    "vds":   (0.0, 0.05, 0.1, 0.4, 0.8, 1.2),
    "vgs":   (0.0, 0.15, 0.3, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2),
}


def drain_current(l_um, wf_um, vsb, vds, vgs):
    return 1e-15 * np.exp(vgs / 0.05 - vsb) * np.tanh(vds / 0.1) / l_um


# per-um values of the synthetic nmos, over AXES
QUANTITY_VALUES = {
    "id":  drain_current,
    "gm":  lambda l_um, wf_um, vsb, vds, vgs: 20 * drain_current(l_um, wf_um, vsb, vds, vgs),
    "gds": lambda l_um, wf_um, vsb, vds, vgs: 1e-6 * (1 + vgs) * (1 + vds) * (1 + vsb) / l_um,
    "cgg": lambda l_um, wf_um, vsb, vds, vgs: 1e-15 * (1 + vgs) * l_um,
    "cgd": lambda l_um, wf_um, vsb, vds, vgs: 0.4e-15 * (1 + vgs) * l_um,
    "cdd": lambda l_um, wf_um, vsb, vds, vgs: 0.5e-15 * (1 + vds) * (1 + 0.2 * vsb),
    "qch": lambda l_um, wf_um, vsb, vds, vgs: 1e-15 * vgs ** 2 * l_um,
    "sid": lambda l_um, wf_um, vsb, vds, vgs: 4e-24 * (1 + vgs),
    "sfl": lambda l_um, wf_um, vsb, vds, vgs: 1e-20 * (1 + vgs) / l_um,
    "vdss": lambda l_um, wf_um, vsb, vds, vgs: 0.05 + 0.3 * vgs * (1 + 0.2 * vsb) / (1 + l_um),
}

# overlaps and junctions, over FINGER_AXES
FINGER_VALUES = {
    "ovg1": 0.30e-15,
    "ovg2": 0.26e-15,
    "ovd1": 0.15e-15,
    "ovd2": 0.13e-15,
    "jd1":  0.90e-15,
    "jd2":  0.60e-15,
    "qov1": 0.36e-15,
    "qov2": 0.31e-15,
}

KIND_SCALE = {"nmos": 1.0, "pmos": 0.5}


# A quantity that the module gains later gets a plain smooth value, so the
# synthetic table still holds every array that Table.load asks for.
def plain(l_um, wf_um, vsb, vds, vgs):
    return 1e-15 * (1 + vgs) * (1 + vsb)


def full_value(quantity, l_um, wf_um, vsb, vds, vgs):
    return QUANTITY_VALUES.get(quantity, plain)(l_um, wf_um, vsb, vds, vgs)


def finger_value(quantity, wf_um, vsb, vds, vgs):
    return FINGER_VALUES.get(quantity, 0.1e-15) * (1 + 0.1 * vsb)


def stored(kind, quantity, **bias):
    """Value of the synthetic table at a node, as float32 like the file."""
    if quantity in tables.FINGER_QUANTITIES:
        value = finger_value(quantity, *(bias[axis] for axis in tables.FINGER_AXES))
    else:
        value = full_value(quantity, *(bias[axis] for axis in tables.AXES))
    return float(np.float32(KIND_SCALE[kind] * value))


def synthetic_arrays():
    full = np.meshgrid(*(np.array(GRID[axis]) for axis in tables.AXES), indexing="ij")
    finger = np.meshgrid(*(np.array(GRID[axis]) for axis in tables.FINGER_AXES), indexing="ij")
    arrays = {}
    for kind, scale in KIND_SCALE.items():
        for quantity in tables.QUANTITIES:
            arrays[(kind, quantity)] = scale * full_value(quantity, *full)
        for quantity in tables.FINGER_QUANTITIES:
            arrays[(kind, quantity)] = scale * finger_value(quantity, *finger)
    return arrays


@pytest.fixture(scope="module")
def table_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("tables") / "tt.npz"
    return tables.save(path, "tt", "tt", 27.0, KIT_TEXT, GRID, synthetic_arrays())


@pytest.fixture(scope="module")
def cold_file(tmp_path_factory):
    path = tmp_path_factory.mktemp("tables") / "ss_cold.npz"
    return tables.save(path, "ss_cold", "ss", -20.0, KIT_TEXT, GRID, synthetic_arrays())


@pytest.fixture(scope="module")
def table(table_file):
    return tables.Table.load(table_file)


def rewritten(source, folder, edits):
    """Copy of a table file with some fields replaced, or removed by None."""
    with np.load(source) as data:
        content = {key: data[key] for key in data.files}
    for key, edit in edits.items():
        value = edit(content.get(key))
        if value is None:
            del content[key]
        else:
            content[key] = value
    path = folder / "table.npz"
    np.savez(path, **content)
    return path


def spoiled(values, number):
    values = values.copy()
    values.flat[7] = number
    return values


NODE = {"l_um": 0.5, "wf_um": 1.0, "vsb": 0.4, "vds": 0.4, "vgs": 0.45}


# ------------------------------------------------------------------------------
# lookups at and between nodes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kind", tables.KINDS)
def test_node_is_stored_value_times_width(table, kind):
    point = table.lookup(kind, 3.0, 0.2, vgs=0.6, vds=0.1, vsb=0.8)
    bias = {"l_um": 0.2, "wf_um": 3.0, "vsb": 0.8, "vds": 0.1, "vgs": 0.6}
    for quantity in tables.QUANTITIES:
        width = 1.0 if quantity in tables.VOLTAGES else 3.0
        assert point[quantity] == pytest.approx(width * stored(kind, quantity, **bias), rel=1e-6), quantity


@pytest.mark.parametrize("kind", tables.KINDS)
def test_saturation_voltage_is_not_scaled_by_width(table, kind):
    bias = {"l_um": 0.2, "wf_um": 3.0, "vsb": 0.8, "vds": 0.1, "vgs": 0.6}
    single = table.lookup(kind, 3.0, 0.2, vgs=0.6, vds=0.1, vsb=0.8, fingers=1, quantities=["vdss"])
    several = table.lookup(kind, 12.0, 0.2, vgs=0.6, vds=0.1, vsb=0.8, fingers=4, quantities=["vdss", "cgg"])
    assert single["vdss"] == pytest.approx(stored(kind, "vdss", **bias), rel=1e-6)
    assert several["vdss"] == pytest.approx(single["vdss"], rel=1e-9)
    assert set(single.values) == {"vdss"}


def test_saturation_voltage_is_interpolated(table):
    point = table.lookup("nmos", 2.0, 0.7, vgs=0.5, vds=0.3, vsb=0.6, fingers=2)
    expected = 0.05 + 0.3 * 0.5 * (1 + 0.2 * 0.6) / (1 + 0.7)
    assert point["vdss"] == pytest.approx(expected, rel=1e-3)


def test_saturation_voltage_per_um_fails(table):
    point = table.lookup("nmos", 2.0, 0.5, vgs=0.45, vds=0.4, vsb=0.4)
    with pytest.raises(TableError, match="vdss"):
        point.per_um("vdss")


def test_exponential_is_interpolated_in_log_space(table):
    point = table.lookup("nmos", 1.0, 0.5, vgs=0.5, vds=0.4, vsb=0.4)
    assert point["id"] == pytest.approx(drain_current(0.5, 1.0, 0.4, 0.4, 0.5), rel=1e-3)


def test_power_law_in_length_is_interpolated(table):
    point = table.lookup("nmos", 1.0, 0.7, vgs=0.45, vds=0.4, vsb=0.4)
    assert point["id"] == pytest.approx(drain_current(0.7, 1.0, 0.4, 0.4, 0.45), rel=1e-3)


def test_zeros_in_stencil_give_linear_interpolation(table):
    point = table.lookup("nmos", 2.0, 0.5, vgs=0.1, vds=0.4, vsb=0.4)
    assert point["qch"] == pytest.approx(2.0 * 1e-15 * 0.1 ** 2 * 0.5, rel=1e-4)


def test_first_vds_interval_is_a_straight_line(table):
    point = table.lookup("nmos", 1.0, 0.5, vgs=0.45, vds=0.03, vsb=0.4)
    assert point["id"] == pytest.approx(0.6 * drain_current(0.5, 1.0, 0.4, 0.05, 0.45), rel=1e-5)


# ------------------------------------------------------------------------------
# requests outside the grid
# ------------------------------------------------------------------------------
def request(**changes):
    values = {"w_um": 2.0, "l_um": 0.5, "vgs": 0.45, "vds": 0.4, "vsb": 0.4, "fingers": 2}
    values.update(changes)
    return values


EDGES = [("l_um", 0.13, -1), ("l_um", 2.0, 1), ("vsb", 0.0, -1), ("vsb", 1.2, 1),
         ("vds", 0.0, -1), ("vds", 1.2, 1), ("vgs", 0.0, -1), ("vgs", 1.2, 1)]


@pytest.mark.parametrize("axis, edge, side", EDGES)
def test_bias_at_grid_end_passes(table, axis, edge, side):
    assert table.lookup("nmos", **request(**{axis: edge}))["cgg"] > 0


@pytest.mark.parametrize("axis, edge, side", EDGES)
def test_bias_past_grid_end_fails(table, axis, edge, side):
    with pytest.raises(TableError, match=axis):
        table.lookup("nmos", **request(**{axis: edge + side * 1e-6}))


@pytest.mark.parametrize("width, step", [(0.3, 0.0), (10.0, 0.0), (0.3, -1e-6), (10.0, 1e-6)])
def test_finger_width_at_and_past_grid_end(table, width, step):
    asked = request(w_um=2 * (width + step), fingers=2)
    if step == 0.0:
        assert table.lookup("nmos", **asked)["id"] > 0
    else:
        with pytest.raises(TableError, match="wf_um"):
            table.lookup("nmos", **asked)


@pytest.mark.parametrize("axis", ["vgs", "vds", "vsb", "l_um", "w_um"])
def test_nan_request_fails(table, axis):
    with pytest.raises(TableError):
        table.lookup("nmos", **request(**{axis: math.nan}))


@pytest.mark.parametrize("fingers", [0, -2, 1.5, 2.0, True])
def test_bad_finger_count_fails(table, fingers):
    with pytest.raises(TableError, match="finger count"):
        table.lookup("nmos", **request(fingers=fingers))


def test_numpy_finger_count_passes(table):
    assert table.lookup("nmos", **request(fingers=np.int64(2)))["id"] > 0


def test_overlap_charge_follows_finger_count(table):
    single = table.lookup("nmos", 1.0, 0.5, vgs=0.45, vds=0.4, vsb=0.4, fingers=1)
    double = table.lookup("nmos", 2.0, 0.5, vgs=0.45, vds=0.4, vsb=0.4, fingers=2)
    assert single.per_um("qov") == pytest.approx(stored("nmos", "qov1", **NODE), rel=1e-6)
    assert double.per_um("qov") == pytest.approx(stored("nmos", "qov2", **NODE), rel=1e-6)


def test_unknown_kind_fails(table):
    with pytest.raises(TableError, match="nfet"):
        table.lookup("nfet", **request())


# ------------------------------------------------------------------------------
# finger correction
# ------------------------------------------------------------------------------
def test_one_finger_keeps_table_gate_capacitance(table):
    point = table.lookup("nmos", 1.0, 0.5, vgs=0.45, vds=0.4, vsb=0.4, fingers=1)
    assert point["cgg"] == pytest.approx(stored("nmos", "cgg", **NODE), rel=1e-6)


def test_two_fingers_move_gate_capacitance_by_overlap_change(table):
    single = table.lookup("nmos", 1.0, 0.5, vgs=0.45, vds=0.4, vsb=0.4, fingers=1)
    double = table.lookup("nmos", 2.0, 0.5, vgs=0.45, vds=0.4, vsb=0.4, fingers=2)
    change = stored("nmos", "ovg2", **NODE) - stored("nmos", "ovg1", **NODE)
    assert double.per_um("cgg") - single.per_um("cgg") == pytest.approx(change, rel=1e-4)


@pytest.mark.parametrize("fingers", [3, 5])
def test_odd_fingers_average_drain_junction(table, fingers):
    single = table.lookup("nmos", 1.0, 0.5, vgs=0.45, vds=0.4, vsb=0.4, fingers=1)
    several = table.lookup("nmos", 1.0 * fingers, 0.5, vgs=0.45, vds=0.4, vsb=0.4, fingers=fingers)
    ovd1, ovd2, jd1, jd2 = (stored("nmos", name, **NODE) for name in ("ovd1", "ovd2", "jd1", "jd2"))
    drain = ovd2 + (ovd1 - ovd2) * (2 / fingers - 1)
    junction = (jd1 + (fingers - 1) * jd2) / fingers
    expected = drain - ovd1 + junction - jd1
    assert several.per_um("cdd") - single.per_um("cdd") == pytest.approx(expected, rel=1e-4)


def test_even_fingers_use_two_finger_junction(table):
    single = table.lookup("nmos", 1.0, 0.5, vgs=0.45, vds=0.4, vsb=0.4, fingers=1)
    several = table.lookup("nmos", 4.0, 0.5, vgs=0.45, vds=0.4, vsb=0.4, fingers=4)
    ovd1, ovd2, jd1, jd2 = (stored("nmos", name, **NODE) for name in ("ovd1", "ovd2", "jd1", "jd2"))
    expected = ovd2 - (ovd1 - ovd2) / 2 - ovd1 + jd2 - jd1
    assert several.per_um("cdd") - single.per_um("cdd") == pytest.approx(expected, rel=1e-4)


# ------------------------------------------------------------------------------
# ratios of a point
# ------------------------------------------------------------------------------
def test_point_ratios():
    point = tables.Point({"id": 1e-4, "gm": 2e-3, "gds": 1e-5, "cgg": 4e-14}, 2.0)
    assert point.gm_id == pytest.approx(20.0)
    assert point.gm_gds == pytest.approx(200.0)
    assert point.ft_hz == pytest.approx(2e-3 / (2 * math.pi * 4e-14))
    assert point.per_um("gm") == pytest.approx(1e-3)


@pytest.mark.parametrize("ratio, bottom", [("gm_id", "id"), ("gm_gds", "gds"), ("ft_hz", "cgg")])
@pytest.mark.parametrize("value", [0.0, math.nan])
def test_point_ratio_of_zero_fails(ratio, bottom, value):
    values = {"id": 1e-4, "gm": 2e-3, "gds": 1e-5, "cgg": 4e-14}
    values[bottom] = value
    with pytest.raises(TableError, match=bottom):
        getattr(tables.Point(values, 1.0), ratio)


# ------------------------------------------------------------------------------
# table files
# ------------------------------------------------------------------------------
def test_synthetic_table_loads(table):
    assert (table.corner, table.process, table.temp_c, table.kit) == ("tt", "tt", 27.0, KIT_TEXT)
    assert tuple(table.grid["vds"]) == GRID["vds"]


def test_cold_table_is_ss_at_minus_20(cold_file):
    table = tables.Table.load(cold_file, corner="ss_cold")
    assert (table.corner, table.process, table.temp_c) == ("ss_cold", "ss", -20.0)


def test_corners_keep_name_process_and_temperature_apart():
    found = {name: (corner.process, corner.temp_c) for name, corner in tables.CORNERS.items()}
    assert found == {"tt": ("tt", 27.0), "ss": ("ss", 85.0), "ff": ("ff", -20.0),
                     "sf": ("sf", 27.0), "fs": ("fs", 27.0), "ss_cold": ("ss", -20.0)}
    assert all(corner.name == name for name, corner in tables.CORNERS.items())


@pytest.mark.parametrize("edits", [
    {"temp_c": lambda values: np.array(85.0)},
    {"temp_c": lambda values: np.array(27.0)},
    {"process": lambda values: np.array("tt")},
    {"process": lambda values: np.array("ss_cold")},
    {"process": lambda values: None},
    {"corner": lambda values: np.array("ss")},
], ids=["at 85 C", "at 27 C", "process tt", "process named as the table", "no process", "named ss at -20 C"])
def test_cold_table_of_another_process_or_temperature_fails(cold_file, tmp_path, edits):
    with pytest.raises(TableError, match="process|C,|asked"):
        tables.Table.load(rewritten(cold_file, tmp_path, edits), corner="ss_cold")


def test_hot_ss_table_under_the_cold_name_fails(tmp_path):
    # a copy of the ss table placed as ss_cold.npz must not pass for it
    tables.save(tmp_path / "ss_cold.npz", "ss", "ss", 85.0, KIT_TEXT, GRID, synthetic_arrays())
    with pytest.raises(TableError, match="holds corner ss, not the asked ss_cold"):
        tables.load("ss_cold", tmp_path)


def test_table_under_its_own_name_loads(cold_file):
    assert tables.load("ss_cold", cold_file.parent).temp_c == -20.0


def test_old_format_table_fails_with_rebuild_message(table_file, tmp_path):
    # a format 2 file has no cdg, gmb and cgb arrays
    old = {"format": lambda values: np.array(2), **{f"{kind}_{quantity}": lambda values: None
                                                    for kind in ("nmos", "pmos") for quantity in ("cdg", "gmb", "cgb")}}
    with pytest.raises(TableError, match=r"format 2, not 3; run 'llascasizer tables'"):
        tables.Table.load(rewritten(table_file, tmp_path, old))


def test_missing_table_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        tables.Table.load(tmp_path / "tt.npz")


def test_garbled_table_fails():
    with pytest.raises(TableError, match="cannot be read"):
        tables.Table.load(CASES / "garbled.npz")


@pytest.mark.parametrize("key, edit", [
    ("pmos_sfl",   lambda values: None),
    ("nmos_jd2",   lambda values: None),
    ("axis_vds",   lambda values: None),
    ("format",     lambda values: None),
    ("nmos_gm",    lambda values: values[..., :-1]),
    ("pmos_ovg1",  lambda values: values[np.newaxis]),
    ("nmos_cgg",   lambda values: spoiled(values, np.nan)),
    ("pmos_qch",   lambda values: spoiled(values, np.inf)),
    ("nmos_id",    lambda values: spoiled(values, -1e-18)),
    ("pmos_jd1",   lambda values: spoiled(values, -1e-18)),
    ("axis_vgs",   lambda values: np.array([0.0, 0.15, 0.15, 0.45, 0.6, 0.75, 0.9, 1.05, 1.2])),
    ("axis_l_um",  lambda values: values[::-1].copy()),
    ("axis_vsb",   lambda values: np.array([0.0, 0.4, np.nan, 1.2])),
    ("format",     lambda values: np.array(tables.FORMAT + 1)),
    ("format",     lambda values: np.array(tables.FORMAT - 1)),
    ("format",     lambda values: np.array(0)),
    ("format",     lambda values: np.array([tables.FORMAT])),
    ("temp_c",     lambda values: np.array(np.nan)),
    ("temp_c",     lambda values: np.array(85.0)),
    ("corner",     lambda values: np.array("xx")),
    ("axis_vgs",   lambda values: np.append(values[:-1], np.inf)),
    ("axis_l_um",  lambda values: np.array([0.0, 0.2, 0.5, 1.0, 2.0])),
    ("axis_wf_um", lambda values: np.array([-0.3, 1.0, 3.0, 10.0])),
    ("axis_vds",   lambda values: values + 0.01),
    ("axis_vds",   lambda values: values[:4]),
    ("nmos_gds",   lambda values: values.astype(str)),
    ("pmos_vdss",  lambda values: None),
    ("nmos_vdss",  lambda values: spoiled(values, -0.1)),
    ("nmos_vdss",  lambda values: spoiled(values, np.nan)),
    ("process",    lambda values: None),
    ("process",    lambda values: np.array("ss")),
    ("temp_c",     lambda values: np.array(-20.0)),
], ids=["no array", "no finger array", "no axis", "no format", "short", "extra axis", "nan",
        "inf", "negative", "negative finger", "flat axis", "falling axis", "nan axis",
        "format next", "format previous", "format 0", "format list", "nan temperature",
        "temperature of another corner", "unknown corner", "inf axis", "zero length", "negative width",
        "vds past 0", "four vds points", "text array", "no vdss", "negative vdss", "nan vdss",
        "no process", "process of another corner", "temperature of the cold corner"])
def test_broken_table_fails(table_file, tmp_path, key, edit):
    with pytest.raises(TableError):
        tables.Table.load(rewritten(table_file, tmp_path, {key: edit}))


def test_format_one_and_a_half_fails(table_file, tmp_path):
    with pytest.raises(TableError, match="format"):
        tables.Table.load(rewritten(table_file, tmp_path, {"format": lambda values: np.array(1.5)}))


@pytest.mark.parametrize("key, value", [
    ("format", np.array("one")),
    ("temp_c", np.array("hot")),
    ("axis_vgs", np.array(["low"] * 9)),
])
def test_text_in_numeric_field_fails_as_table_error(table_file, tmp_path, key, value):
    with pytest.raises(TableError):
        tables.Table.load(rewritten(table_file, tmp_path, {key: lambda values: value}))


def test_table_of_the_asked_kit_loads(table_file, monkeypatch):
    monkeypatch.setattr(tables, "kit_version", lambda kit: KIT_TEXT)
    assert tables.Table.load(table_file, kit=object()).kit == KIT_TEXT


def test_table_of_another_kit_fails(table_file, monkeypatch):
    monkeypatch.setattr(tables, "kit_version", lambda kit: KIT_TEXT + " patched")
    with pytest.raises(TableError, match="another kit"):
        tables.Table.load(table_file, kit=object())


@pytest.mark.parametrize("corner", list(tables.CORNERS))
def test_built_table_matches_kit(kit, corner):
    table = tables.load(corner, BUILT, kit)
    assert (table.corner, table.process, table.temp_c) == \
        (corner, tables.CORNERS[corner].process, tables.CORNERS[corner].temp_c)
    assert table.kit == tables.kit_version(kit)


# ------------------------------------------------------------------------------
# raw files
# ------------------------------------------------------------------------------
def raw_file(path, names, rows, count=None, flags="real", body_cut=0):
    header = ["Title: gm/ID tables, tt", "Date: Thu Jan  1 00:00:00  1970",
              "Plotname: DC transfer characteristic", f"Flags: {flags}",
              f"No. Variables: {len(names) if count is None else count}",
              f"No. Points: {len(rows)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(rows, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - body_cut])
    return path


NAMES = ["v(v-sweep)", "@n.xn0.nsg13_lv_nmos[gm]", "i(vdn)"]
ROWS = [[0.0, 1e-9, -2e-9], [0.025, 3e-9, -4e-9]]


def test_raw_file_is_read(tmp_path):
    vectors = tables.read_raw(raw_file(tmp_path / "a.raw", NAMES, ROWS))
    assert set(vectors) == {"v-sweep", "@n.xn0.nsg13_lv_nmos[gm]", "vdn"}
    assert list(vectors["v-sweep"]) == [0.0, 0.025]
    assert list(vectors["@n.xn0.nsg13_lv_nmos[gm]"]) == [1e-9, 3e-9]
    assert list(vectors["vdn"]) == [-2e-9, -4e-9]


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(TableError, match="missing"):
        tables.read_raw(tmp_path / "a.raw")


def test_ascii_raw_file_fails(tmp_path):
    path = tmp_path / "a.raw"
    path.write_text("Title: x\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n"
                    "\t0\tv(a)\tvoltage\nValues:\n 0\t1.0\n")
    with pytest.raises(TableError, match="not a binary"):
        tables.read_raw(path)


@pytest.mark.parametrize("count", [2, 4])
def test_raw_variable_count_mismatch_fails(tmp_path, count):
    with pytest.raises(TableError, match="header says"):
        tables.read_raw(raw_file(tmp_path / "a.raw", NAMES, ROWS, count=count))


def test_raw_complex_flags_fail(tmp_path):
    with pytest.raises(TableError, match="no real vectors"):
        tables.read_raw(raw_file(tmp_path / "a.raw", NAMES, ROWS, flags="complex"))


def test_raw_file_without_points_fails(tmp_path):
    with pytest.raises(TableError, match="0 points"):
        tables.read_raw(raw_file(tmp_path / "a.raw", NAMES, []))


@pytest.mark.parametrize("cut", [1, 8, 24])
def test_truncated_raw_body_fails(tmp_path, cut):
    with pytest.raises(TableError, match="bytes of data"):
        tables.read_raw(raw_file(tmp_path / "a.raw", NAMES, ROWS, body_cut=cut))


# ------------------------------------------------------------------------------
# sweep deck
# ------------------------------------------------------------------------------
class StandInKit:
    name = "nokit"

    def model_lines(self, corner):
        return [f".lib /nokit/cornerMOSlv.lib mos_{corner}", ".lib /nokit/cornerCAP.lib cap_typ"]


@pytest.mark.parametrize("corner, process, temp", [
    ("tt", "tt", "27"), ("ss", "ss", "85"), ("ff", "ff", "-20"), ("sf", "sf", "27"), ("fs", "fs", "27"),
    ("ss_cold", "ss", "-20"),
])
def test_deck_sets_corner_temperature(corner, process, temp):
    lines = tables.deck(corner, StandInKit()).splitlines()
    assert f".temp {temp}" in lines
    assert f".lib /nokit/cornerMOSlv.lib mos_{process}" in lines
    assert "set num_threads=1" in lines


def test_deck_saves_saturation_voltage():
    text = tables.deck("ss_cold", StandInKit())
    assert "@n.xn0.nsg13_lv_nmos[vdss]" in text and "@n.xp0.nsg13_lv_pmos[vdss]" in text


def test_deck_has_one_line_per_device():
    lines = tables.deck("tt", StandInKit()).splitlines()
    instances = [line.split()[0] for line in lines if " ng=" in line]
    single = [name for _, name, _, _ in tables.devices()]
    pairs = [name for _, name, _ in tables.pair_devices()]
    assert sorted(instances) == sorted(single + pairs)
    widths, lengths = len(tables.GRID["wf_um"]), len(tables.GRID["l_um"])
    assert len(set(instances)) == len(instances) == len(tables.KINDS) * widths * (lengths + 1)


def test_deck_pair_devices_have_two_fingers():
    lines = tables.deck("tt", StandInKit()).splitlines()
    assert "xnf0 dn gn 0 bn sg13_lv_nmos w=0.6u l=0.13u ng=2" in lines
    assert "xp0 dp gp 0 bp sg13_lv_pmos w=0.3u l=0.13u ng=1" in lines


def test_deck_of_unknown_corner_fails():
    with pytest.raises(TableError, match="xx"):
        tables.deck("xx", StandInKit())
