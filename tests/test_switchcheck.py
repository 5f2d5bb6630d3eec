# ------------------------------------------------------------------------------
# test_switchcheck.py: switch model against a simulation of the cell
# ------------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from llascasizer import ToolError, switchcheck
from llascasizer import switches as sw
from llascasizer.switchcheck import LIMITS, SwitchCheckError

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build"
TABLES = BUILD / "tables"

SIMULATED = {"ron_s1": 515.8, "ron_s2": 226.3, "tau": 0.9435, "s2_step": 4.1,
             "r2_low": -2.187, "r2_high": -0.8378, "r2_inl": 0.2777}

# inl ramp of the specification files and a bowed error on it, in mV
LEVELS = tuple(np.linspace(0.05, 0.55, 16))
RAMP_MV = tuple(-2.2 + 2.6 * (level - 0.05) + 1.5 * (level - 0.30) ** 2 for level in LEVELS)


class StandInKit:
    name = "nokit"

    def model_lines(self, corner):
        return [f".lib /nokit/cornerMOSlv.lib mos_{corner}", ".lib /nokit/cornerCAP.lib cap_wcs"]


BENCH = switchcheck.Bench("cs1p0", vdd=1.2, vret=0.3, vcmr=0.4, rout=123.0, temp_c=85.0,
                          hold_v=0.30, edge_ns=0.1, tau_ns=0.95, levels=LEVELS,
                          level_v=0.55)


def log_text(**values):
    figures = {"track.s1_v": "0.00082177", "track.s1_a": "1.59314E-06", "track.s1_level_v": "0.599589",
               "track.s2_v": "0.000354979", "track.s2_a": "1.56886E-06", "track.s2_level_v": "0.300334",
               "open.step_mv": "4.10001"}
    figures.update({name: f"{error:.6g}" for name, error in zip(switchcheck.ramp_names(16), RAMP_MV)})
    figures.update(values)
    return "".join(f"{key} = {value}\n" for key, value in figures.items() if value is not None)


def single_pole(tau, t0=0.2, start=0.29, step=0.01, stop=8.0, dt=0.005, edge=0.01):
    """Response of one pole to a ramp of the given edge, sampled every dt."""
    time = np.arange(0.0, stop + dt / 2, dt)
    # exact response of a single pole to a linear ramp of length edge
    shifted = np.clip(time - t0, 0.0, None)
    rise = shifted - tau * (1 - np.exp(-shifted / tau))
    after = np.clip(time - t0 - edge, 0.0, None)
    rise -= after - tau * (1 - np.exp(-after / tau))
    return time, start + step * rise / edge


# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------
def with_error(figure, error):
    predicted = dict(SIMULATED)
    predicted[figure] = SIMULATED[figure] * (1 + error)
    return predicted


@pytest.mark.parametrize("figure", list(LIMITS))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("beyond, missed", [(0.001, True), (-0.001, False)])
def test_figure_just_past_its_limit_misses(figure, sign, beyond, missed):
    error = sign * (LIMITS[figure] + beyond)
    found = switchcheck.errors(with_error(figure, error), SIMULATED)
    assert found[figure] == pytest.approx(error)
    assert (figure in switchcheck.misses(found)) is missed
    assert [other for other in switchcheck.misses(found) if other != figure] == []


def test_limits_are_ten_twenty_and_thirty_percent():
    assert LIMITS == {"ron_s1": 0.10, "ron_s2": 0.10, "tau": 0.10, "s2_step": 0.20,
                      "r2_low": 0.20, "r2_high": 0.20, "r2_inl": 0.30}


def test_error_is_prediction_over_simulation_less_one():
    found = switchcheck.errors(dict(SIMULATED, tau=1.2 * SIMULATED["tau"]), SIMULATED)
    assert found["tau"] == pytest.approx(0.2) and found["ron_s1"] == 0.0


def test_step_of_the_wrong_sign_misses():
    found = switchcheck.errors(dict(SIMULATED, s2_step=-4.1), SIMULATED)
    assert switchcheck.misses(found) == ["s2_step"]


@pytest.mark.parametrize("value", [0.0, math.nan, math.inf, None])
def test_simulated_figure_not_a_number_fails(value):
    simulated = dict(SIMULATED, ron_s2=value)
    with pytest.raises(SwitchCheckError, match="ron_s2"):
        switchcheck.errors(SIMULATED, simulated)


@pytest.mark.parametrize("side", ["predicted", "simulated"])
def test_negative_resistance_fails(side):
    pair = [dict(SIMULATED), dict(SIMULATED)]
    pair[side == "simulated"]["ron_s1"] = -515.8
    with pytest.raises(SwitchCheckError, match="ron_s1"):
        switchcheck.errors(*pair)


def test_error_of_two_negative_values():
    found = switchcheck.errors(dict(SIMULATED, r2_low=-1.443), SIMULATED)
    assert found["r2_low"] == pytest.approx(-1.443 / -2.187 - 1)
    assert switchcheck.misses(found) == ["r2_low"]


@pytest.mark.parametrize("figure", ["r2_low", "r2_high"])
@pytest.mark.parametrize("side", ["predicted", "simulated"])
def test_ramp_error_of_opposite_sign_fails(figure, side):
    pair = [dict(SIMULATED), dict(SIMULATED)]
    pair[side == "simulated"][figure] = -SIMULATED[figure]
    with pytest.raises(SwitchCheckError, match=f"{figure} .*same sign"):
        switchcheck.errors(*pair)


@pytest.mark.parametrize("figure", ["r2_low", "r2_high", "r2_inl"])
@pytest.mark.parametrize("side", ["predicted", "simulated"])
def test_ramp_figure_of_zero_fails(figure, side):
    pair = [dict(SIMULATED), dict(SIMULATED)]
    pair[side == "simulated"][figure] = 0.0
    with pytest.raises(SwitchCheckError, match=figure):
        switchcheck.errors(*pair)


@pytest.mark.parametrize("side", ["predicted", "simulated"])
def test_negative_inl_fails(side):
    pair = [dict(SIMULATED), dict(SIMULATED)]
    pair[side == "simulated"]["r2_inl"] = -0.2777
    with pytest.raises(SwitchCheckError, match="r2_inl .*positive"):
        switchcheck.errors(*pair)


@pytest.mark.parametrize("side", ["predicted", "simulated"])
def test_missing_figure_fails(side):
    lacking = {key: value for key, value in SIMULATED.items() if key != "tau"}
    pair = (lacking, SIMULATED) if side == "predicted" else (SIMULATED, lacking)
    with pytest.raises(SwitchCheckError, match="tau"):
        switchcheck.errors(*pair)


# ------------------------------------------------------------------------------
# time constant
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("tau", [0.3, 0.9435, 2.0])
def test_time_constant_of_single_pole(tau):
    time, values = single_pole(tau, stop=0.2 + 10 * tau)
    assert switchcheck.time_constant(time, values, 0.29, 0.30, after=0.2) == pytest.approx(tau, rel=1e-4)


def test_time_constant_of_falling_response():
    time, values = single_pole(0.7, start=0.61, step=-0.01)
    assert switchcheck.time_constant(time, values, 0.61, 0.60) == pytest.approx(0.7, rel=1e-4)


def test_time_constant_on_coarse_uneven_samples():
    time, values = single_pole(0.95, dt=0.001)
    chosen = np.unique(np.concatenate([np.arange(0, time.size, 37), [time.size - 1]]))
    found = switchcheck.time_constant(time[chosen], values[chosen], 0.29, 0.30, after=0.2)
    assert found == pytest.approx(0.95, rel=1e-3)


def test_time_constant_does_not_depend_on_the_step_instant():
    early = switchcheck.time_constant(*single_pole(0.95, t0=0.2), 0.29, 0.30)
    late = switchcheck.time_constant(*single_pole(0.95, t0=1.3), 0.29, 0.30)
    assert early == pytest.approx(late, rel=1e-4)


def test_response_that_never_reaches_three_time_constants_fails():
    time, values = single_pole(0.95, stop=2.5)
    with pytest.raises(SwitchCheckError, match="never reaches 0.950"):
        switchcheck.time_constant(time, values, 0.29, 0.30)


def test_response_that_never_moves_fails():
    time = np.linspace(0, 8, 801)
    with pytest.raises(SwitchCheckError, match="never reaches 0.632"):
        switchcheck.time_constant(time, np.full_like(time, 0.29), 0.29, 0.30)


def test_response_of_the_wrong_sign_fails():
    time, values = single_pole(0.95, step=-0.01)
    with pytest.raises(SwitchCheckError, match="never reaches"):
        switchcheck.time_constant(time, values, 0.29, 0.30)


def test_response_already_beyond_the_level_fails():
    time, values = single_pole(0.95)
    with pytest.raises(SwitchCheckError, match="already"):
        switchcheck.time_constant(time, values, 0.29, 0.30, after=1.5)


@pytest.mark.parametrize("start, final", [(0.29, 0.29), (math.nan, 0.30), (0.29, math.inf)])
def test_no_step_fails(start, final):
    time, values = single_pole(0.95)
    with pytest.raises(SwitchCheckError, match="not a step"):
        switchcheck.time_constant(time, values, start, final)


def test_response_with_nan_fails():
    time, values = single_pole(0.95)
    values[400] = math.nan
    with pytest.raises(SwitchCheckError, match="finite"):
        switchcheck.time_constant(time, values, 0.29, 0.30)


# ------------------------------------------------------------------------------
# INL of the ramp
# ------------------------------------------------------------------------------
# A parabola c (x - m)^2 on 16 even levels of spacing h about m is fitted by
# the flat line at its mean, 21.25 c h^2. The ends sit at 56.25 c h^2 and the
# two middle levels at 0.25 c h^2, so the INL is 35 c h^2, at both ends.
SPACING = 0.5 / 15


def test_inl_of_a_straight_line_is_zero():
    line = [0.7 - 2.6 * level for level in LEVELS]
    assert sw.inl(LEVELS, line) == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("bow", [1.5, -1.5, 40.0])
def test_inl_of_a_bow(bow):
    bowed = [-2.2 + 2.6 * level + bow * (level - 0.30) ** 2 for level in LEVELS]
    assert sw.inl(LEVELS, bowed) == pytest.approx(35 * abs(bow) * SPACING ** 2, rel=1e-9)


def test_inl_of_the_test_ramp():
    assert sw.inl(LEVELS, RAMP_MV) == pytest.approx(35 * 1.5 * SPACING ** 2, rel=1e-9)


# A spike d on one end of a line leaves d (1 - 1/n - (x - m)^2 / Sxx) there,
# and less at every other level.
def spike_residual(spike):
    x = np.asarray(LEVELS)
    return abs(spike) * (1 - 1 / x.size - (x[0] - x.mean()) ** 2 / np.sum((x - x.mean()) ** 2))


@pytest.mark.parametrize("end", [0, -1])
@pytest.mark.parametrize("spike", [0.3, -0.3])
def test_inl_picks_a_spike_at_either_end(end, spike):
    errors = [-1.0 + 2.0 * level for level in LEVELS]
    errors[end] += spike
    assert sw.inl(LEVELS, errors) == pytest.approx(spike_residual(spike), rel=1e-9)


@pytest.mark.parametrize("low, high", [(0.3, 0.1), (0.1, 0.3)])
def test_inl_picks_the_larger_of_two_end_spikes(low, high):
    # each end keeps its own spike times 1 - H of the end and the other
    # spike times H of the pair, where H is the hat matrix of the fit
    x = np.asarray(LEVELS)
    sxx = np.sum((x - x.mean()) ** 2)
    own = 1 - 1 / x.size - (x[0] - x.mean()) ** 2 / sxx
    cross = 1 / x.size + (x[0] - x.mean()) * (x[-1] - x.mean()) / sxx
    errors = [-1.0 + 2.0 * level for level in LEVELS]
    errors[0] += low
    errors[-1] -= high
    expected = max(abs(low * own + high * cross), abs(high * own + low * cross))
    assert sw.inl(LEVELS, errors) == pytest.approx(expected, rel=1e-9)
    assert expected == pytest.approx(0.3 * own + 0.1 * cross)


@pytest.mark.parametrize("levels, errors, match", [
    (LEVELS, RAMP_MV[:-1], "matching"),
    (LEVELS[:2], RAMP_MV[:2], "three"),
    (LEVELS, (math.nan,) + RAMP_MV[1:], "finite"),
    (LEVELS[::-1], RAMP_MV, "rise"),
    ((0.1,) * 16, RAMP_MV, "rise"),
])
def test_garbled_ramp_fails(levels, errors, match):
    with pytest.raises(sw.SwitchError, match=match):
        sw.inl(levels, errors)


def test_ramp_levels_of_the_specification():
    spec = switchcheck.specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)
    assert spec.ramp_levels == pytest.approx(LEVELS, abs=1e-12)


# ------------------------------------------------------------------------------
# deck output
# ------------------------------------------------------------------------------
def test_figures_are_read():
    printed = switchcheck.figures(log_text(), 16)
    assert printed["track.s1_v"] == 0.00082177 and printed["open.step_mv"] == 4.10001
    assert printed["fault.error_00_mv"] == pytest.approx(RAMP_MV[0], rel=1e-5)
    assert printed["fault.error_15_mv"] == pytest.approx(RAMP_MV[15], rel=1e-5)


@pytest.mark.parametrize("name", switchcheck.PRINTED + switchcheck.ramp_names(16))
def test_missing_printed_figure_fails(name):
    with pytest.raises(SwitchCheckError, match=name):
        switchcheck.figures(log_text(**{name: None}), 16)


def test_ramp_shorter_than_the_cells_fails():
    with pytest.raises(SwitchCheckError, match="fault.error_16_mv"):
        switchcheck.figures(log_text(), 17)


@pytest.mark.parametrize("name", ["open.step_mv", "fault.error_09_mv"])
@pytest.mark.parametrize("value", ["nan", "inf", "", "abc", "$&step"])
def test_garbled_printed_figure_fails(name, value):
    with pytest.raises(SwitchCheckError, match=name):
        switchcheck.figures(log_text(**{name: value}), 16)


@pytest.mark.parametrize("line", [
    "Error: measure  mv1  find(AT) : out of interval",
    " meas tran after find dvo at=3.1n failed!",
    "Error: no such vector xt.sig",
])
def test_trouble_in_log_fails(line):
    with pytest.raises(SwitchCheckError):
        switchcheck.figures(log_text() + line + "\n", 16)


def write_waveform(path, rows, header="time dvt"):
    path.write_text(" " + header + "\n" + "".join(f" {t:.12e} {v:.12e}\n" for t, v in rows))
    return path


def test_waveform_is_read(tmp_path):
    time, values = single_pole(0.95)
    path = write_waveform(tmp_path / "track.dat", zip(time * 1e-9, values))
    read_time, read_values = switchcheck.waveform(path)
    assert np.allclose(read_time, time * 1e-9) and np.allclose(read_values, values)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(SwitchCheckError, match="missing"):
        switchcheck.waveform(tmp_path / "track.dat")


@pytest.mark.parametrize("case", ["nan", "header", "short", "text"])
def test_garbled_waveform_fails(tmp_path, case):
    rows = [(index * 1e-12, 0.29) for index in range(20)]
    header = "time dvt"
    if case == "nan":
        rows[5] = (5e-12, math.nan)
    elif case == "header":
        header = "time v(x)"
    elif case == "short":
        rows = rows[:3]
    path = write_waveform(tmp_path / "track.dat", rows, header)
    if case == "text":
        path.write_text(path.read_text() + " 2e-11 oops\n")
    with pytest.raises(SwitchCheckError):
        switchcheck.waveform(path)


def test_resistance_is_voltage_over_current():
    time, values = single_pole(0.95)
    found = switchcheck.simulated(switchcheck.figures(log_text(), 16), time, values, LEVELS)
    assert found["ron_s1"] == pytest.approx(0.00082177 / 1.59314e-06)
    assert found["ron_s2"] == pytest.approx(0.000354979 / 1.56886e-06)
    assert found["tau"] == pytest.approx(0.95, rel=1e-4)
    assert found["s2_step"] == 4.10001


def test_ramp_figures_are_its_ends_and_its_inl():
    time, values = single_pole(0.95)
    found = switchcheck.simulated(switchcheck.figures(log_text(), 16), time, values, LEVELS)
    assert found["r2_low"] == pytest.approx(RAMP_MV[0], rel=1e-5)
    assert found["r2_high"] == pytest.approx(RAMP_MV[-1], rel=1e-5)
    assert found["r2_inl"] == pytest.approx(35 * 1.5 * SPACING ** 2, rel=1e-4)


@pytest.mark.parametrize("value", ["0", "-1.59314E-06"])
def test_current_that_is_not_positive_fails(value):
    time, values = single_pole(0.95)
    with pytest.raises(SwitchCheckError, match="S1"):
        switchcheck.simulated(switchcheck.figures(log_text(**{"track.s1_a": value}), 16),
                              time, values, LEVELS)


# ------------------------------------------------------------------------------
# deck
# ------------------------------------------------------------------------------
def test_deck_runs_one_thread_with_tmax_at_the_corner():
    lines = switchcheck.deck(BENCH, StandInKit().model_lines("ss")).splitlines()
    assert "set num_threads=1" in lines and ".temp 85" in lines
    assert {".lib /nokit/cornerMOSlv.lib mos_ss", ".lib /nokit/cornerCAP.lib cap_wcs"} <= set(lines)
    assert [line for line in lines if line.startswith("tran ")] == ["tran 5p 7.9n 0 5p"]
    assert ".include sca_cell.spice" in lines


def test_deck_feeds_ret_through_rout_of_the_bench():
    lines = switchcheck.deck(BENCH, StandInKit().model_lines("ss")).splitlines()
    assert {"rrett rett_src rett_mid 123", "rreto reto_src reto 123",
            "vrett rett_src 0 0.3", "vreto reto_src 0 0.3"} <= set(lines)


def test_deck_stimulus():
    lines = switchcheck.deck(BENCH, StandInKit().model_lines("ss")).splitlines()
    # track: S1 and S2 closed, S3 and S4 open, WB from 0.54 V to 0.55 V
    assert "vwbt wbt_src 0 pwl(0 0.54 0.2n 0.54 0.21n 0.55)" in lines
    assert "xt wbt rett cm cm vdd 0 vdd 0 vdd 0 vdd 0 sca_cell" in lines
    # opening: P2 falls from VDD in 100 ps with WB at 0.30 V
    assert "vp2o p2o 0 pwl(0 1.2 1n 1.2 1.1n 0)" in lines and "vwbo wbo 0 0.3" in lines
    assert "xo wbo reto cm cm vdd 0 p2o 0 vdd 0 vdd 0 sca_cell" in lines
    assert "meas tran before FIND dvo AT=0.9n" in lines and "meas tran after FIND dvo AT=3.1n" in lines


def test_deck_ramp_cells():
    lines = switchcheck.deck(BENCH, StandInKit().model_lines("ss")).splitlines()
    cells = [line for line in lines if line.startswith("xf")]
    assert len(cells) == 16
    # S2 closed, S3 and S4 open, P1 falls and P1B rises in 100 ps from 1 ns
    assert cells[0] == "xf00 wbf00 retf00 cm cm p1f p1bf vdd 0 vdd 0 vdd 0 sca_cell"
    assert cells[15] == "xf15 wbf15 retf15 cm cm p1f p1bf vdd 0 vdd 0 vdd 0 sca_cell"
    assert "vp1f p1f 0 pwl(0 1.2 1n 1.2 1.1n 0)" in lines and "vp1bf p1bf 0 pwl(0 0 1n 0 1.1n 1.2)" in lines
    assert {"vwbf00 wbf00 0 0.05", "vwbf01 wbf01 0 0.0833333333", "vwbf15 wbf15 0 0.55"} <= set(lines)
    assert {"vretf07 retf07_src 0 0.3", "rretf07 retf07_src retf07 123"} <= set(lines)
    assert "meas tran bf15 FIND dvf15 AT=0.9n" in lines and "meas tran af15 FIND dvf15 AT=3.1n" in lines


def test_deck_prints_every_figure():
    text = switchcheck.deck(BENCH, StandInKit().model_lines("ss"))
    for name in switchcheck.PRINTED + switchcheck.ramp_names(16):
        assert f'echo "{name} = $&' in text
    assert "fault.error_16_mv" not in text
    assert f"wrdata {switchcheck.WAVEFORM} dvt" in text


# ------------------------------------------------------------------------------
# open-items list
# ------------------------------------------------------------------------------
def test_pending_rows_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(
        "# open items\n"
        "llascasizer:check:switch_model          the check is not built\n"
        "llascasizer:switch_model:cs1p0:s2_step  the step misses at ss\n"
        "llascasizer:switch_model:cs0p5:tau\tthe tau misses\n"
        "llascasizer:gmid_prediction:tt_n1       another check\n")
    assert switchcheck.listed(pending) == {("cs1p0", "s2_step"), ("cs0p5", "tau")}


@pytest.mark.parametrize("row", [
    "llascasizer:switch_model:cs1p0:tau",
    "llascasizer:switch_model:cs2p0:tau  no such variant",
    "llascasizer:switch_model:cs1p0:ron_s3  no such figure",
    "llascasizer:switch_model:cs1p0  no figure",
])
def test_garbled_pending_row_fails(tmp_path, row):
    pending = tmp_path / "pending"
    pending.write_text(row + "\n")
    with pytest.raises(SwitchCheckError, match="row"):
        switchcheck.listed(pending)


def test_missing_pending_file_fails(tmp_path):
    with pytest.raises(SwitchCheckError, match="missing"):
        switchcheck.listed(tmp_path / "pending")


def test_rows_name_the_variants_of_the_specification_files(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("llascasizer:switch_model:cs0p7:tau  a made-up variant\n")
    assert switchcheck.listed(pending, ["cs0p7"]) == {("cs0p7", "tau")}
    with pytest.raises(SwitchCheckError, match="a variant of cs0p5, cs1p0, a figure"):
        switchcheck.listed(pending, ["cs0p5", "cs1p0"])
    known = switchcheck.specmod.variants(ROOT / "specs")
    assert switchcheck.variants() == known
    if "cs0p7" not in known:
        with pytest.raises(SwitchCheckError, match=f"a variant of {', '.join(known)}, a figure"):
            switchcheck.listed(pending)


def test_unlisted_miss_is_reported():
    assert switchcheck.judge({"cs1p0": ["tau"], "cs0p5": []}, set()) == ([("cs1p0", "tau")], [])


def test_listed_miss_is_accepted():
    assert switchcheck.judge({"cs1p0": ["tau"], "cs0p5": []}, {("cs1p0", "tau")}) == ([], [])


def test_stale_row_fails():
    rows = {("cs1p0", "tau"), ("cs0p5", "ron_s1")}
    assert switchcheck.judge({"cs1p0": ["tau"], "cs0p5": []}, rows) == ([], [("cs0p5", "ron_s1")])


def test_row_of_an_unchecked_variant_is_not_stale():
    assert switchcheck.judge({"cs1p0": []}, {("cs0p5", "tau")}) == ([], [])


def test_stale_row_fails_the_command(tmp_path, monkeypatch, capsys):
    pending = tmp_path / "pending"
    pending.write_text("llascasizer:switch_model:cs1p0:ron_s2  listed but within the limit\n")
    result = {"variant": "cs1p0", "corner": "ss", "temp_c": 85.0, "cap": "cap_wcs", "rout_ohm": 100.0,
              "ron_at_ns": 2.1, "levels_v": {"s1": 0.5996, "s2": 0.3003},
              "ramp": {"levels_v": list(LEVELS), "errors_mv": list(RAMP_MV)}, "simulated": SIMULATED,
              "predicted": SIMULATED, "errors": switchcheck.errors(SIMULATED, SIMULATED),
              "ngspice_s": 0.5, "deck": "switchcheck.sp"}
    monkeypatch.setattr(switchcheck.kitmod, "load", lambda: StandInKit())
    monkeypatch.setattr(switchcheck, "check", lambda variant, *args: result)
    assert switchcheck.main(["--variant", "cs1p0", "--pending", str(pending)]) == 1
    assert "cs1p0:ron_s2 is listed" in capsys.readouterr().out
    pending.write_text("# nothing listed\n")
    assert switchcheck.main(["--variant", "cs1p0", "--pending", str(pending)]) == 0


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
def test_missing_sizes_fails(kit, tmp_path):
    with pytest.raises(ToolError, match="sizes.json is missing"):
        switchcheck.check("cs1p0", build=tmp_path, out=tmp_path / "run", specs=ROOT / "specs",
                          table_dir=TABLES, kit=kit)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("name", ["open.step_mv", "fault.error_07_mv"])
def test_garbled_run_fails(kit, tmp_path, monkeypatch, name):
    # a run whose log lacks a figure, as after a failed .meas
    shutil.copytree(BUILD / "cs1p0", tmp_path / "build" / "cs1p0",
                    ignore=shutil.ignore_patterns("gds"))
    real = switchcheck.decks.ngspice

    def garbled(deck, folder, environment, timeout_s=None):
        status, log = real(deck, folder, environment, timeout_s)
        return status, log.replace(name, "other.name")

    monkeypatch.setattr(switchcheck.decks, "ngspice", garbled)
    with pytest.raises(SwitchCheckError, match=name):
        switchcheck.check("cs1p0", build=tmp_path / "build", out=tmp_path / "run",
                          specs=ROOT / "specs", table_dir=TABLES, kit=kit)


def test_switch_model_against_simulation(kit, tmp_path, capsys):
    results = [switchcheck.check(variant, BUILD, tmp_path, ROOT / "specs", TABLES, kit)
               for variant in switchcheck.specmod.variants(ROOT / "specs")]
    with capsys.disabled():
        print("\n" + switchcheck.report(results))
    for result in results:
        assert result["ngspice_s"] < 60
        assert abs(result["levels_v"]["s1"] - 0.55) < 1e-3
        assert result["ramp"]["levels_v"] == pytest.approx(LEVELS, abs=1e-12)
        assert len(result["ramp"]["errors_mv"]) == 16
    missed = {result["variant"]: switchcheck.misses(result["errors"]) for result in results}
    unlisted, stale = switchcheck.judge(missed, switchcheck.listed(ROOT / "signoff" / "pending"))
    assert unlisted == [], f"misses not listed in signoff/pending: {unlisted}"
    assert stale == [], f"listed in signoff/pending but within the limit: {stale}"
