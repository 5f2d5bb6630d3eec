# ------------------------------------------------------------------------------
# test_writecheck.py: write-path predictions against ngspice runs
# ------------------------------------------------------------------------------
import json
import math
import re
from pathlib import Path

import numpy as np
import pytest

from conftest import edited
from llascasizer import writecheck
from llascasizer.writecheck import FIGURES, LIMIT, WriteCheckError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

SIMULATED = {"write_tau": 0.956, "write_pm": 55.6,
             "return_zout": 168.5, "return_pm_open": 66.8, "return_pm_closed": 59.3}


def blocks(**changes):
    predicted = {"write_amp": {"tau_ns": 0.59, "pm_deg": 57.5},
                 "ret_buf": {"zout_ohm": 127.1, "pm_open_deg": 68.8, "pm_closed_deg": 61.6}}
    for key, value in changes.items():
        block, name = key.split("__")
        predicted[block][name] = value
    return {name: {"predicted": {"ss": values}} for name, values in predicted.items()}


# ------------------------------------------------------------------------------
# limits
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("figure", list(FIGURES))
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("beyond, missed", [(0.001, True), (-0.001, False)])
def test_figure_just_past_the_limit_misses(figure, sign, beyond, missed):
    predicted = dict(SIMULATED)
    predicted[figure] = SIMULATED[figure] * (1 + sign * (LIMIT + beyond))
    found = writecheck.misses(writecheck.errors(predicted, SIMULATED))
    assert (figure in found) is missed
    assert len(found) == int(missed)


def test_error_is_prediction_over_simulation_less_one():
    predicted = dict(SIMULATED, write_pm=66.72)
    assert writecheck.errors(predicted, SIMULATED)["write_pm"] == pytest.approx(0.2)


@pytest.mark.parametrize("value", [0.0, -1.0, math.nan])
def test_simulated_figure_not_positive_fails(value):
    with pytest.raises(WriteCheckError):
        writecheck.errors(SIMULATED, dict(SIMULATED, write_tau=value))


def test_missing_figure_fails():
    found = dict(SIMULATED)
    del found["return_zout"]
    with pytest.raises(WriteCheckError, match="return_zout"):
        writecheck.errors(SIMULATED, found)


def test_error_that_is_not_a_number_misses():
    assert writecheck.misses({"write_pm": math.nan, "write_tau": 0.0}) == ["write_pm"]


def test_step_deck_and_its_slew_are_gone():
    assert "write_slew" not in FIGURES
    assert "step.sp" not in writecheck.DECKS


# ------------------------------------------------------------------------------
# predictions of sizes.json
# ------------------------------------------------------------------------------
def test_predictions_are_read():
    found = writecheck.predictions(blocks())
    assert found["write_tau"] == 0.59 and found["return_pm_closed"] == 61.6


@pytest.mark.parametrize("value", [None, "fast", -0.5, math.inf])
def test_garbled_prediction_fails(value):
    with pytest.raises(WriteCheckError, match="tau_ns"):
        writecheck.predictions(blocks(write_amp__tau_ns=value))


def test_missing_prediction_fails():
    data = blocks()
    del data["ret_buf"]["predicted"]["ss"]["zout_ohm"]
    with pytest.raises(WriteCheckError, match="zout_ohm"):
        writecheck.predictions(data)


def test_missing_corner_fails():
    data = blocks()
    data["write_amp"]["predicted"] = {"tt": data["write_amp"]["predicted"]["ss"]}
    with pytest.raises(WriteCheckError, match="at ss"):
        writecheck.predictions(data)


# ------------------------------------------------------------------------------
# rows of the open-items list
# ------------------------------------------------------------------------------
def test_listed_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("llascasizer:write_model:cs1p0:write_tau  model without the output parasitics\n"
                    "llascasizer:other:row  not read here\n")
    assert writecheck.listed(path) == {("cs1p0", "write_tau")}


@pytest.mark.parametrize("row", ["llascasizer:write_model:cs1p0:write_tau",
                                 "llascasizer:write_model:nokit:write_tau  a reason",
                                 "llascasizer:write_model:cs1p0:gain  a reason",
                                 "llascasizer:write_model:cs1p0:write_slew  the step deck is gone",
                                 "llascasizer:write_model:cs1p0  a reason"])
def test_garbled_row_fails(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    with pytest.raises(WriteCheckError):
        writecheck.listed(path)


def test_missing_list_fails(tmp_path):
    with pytest.raises(WriteCheckError, match="missing"):
        writecheck.listed(tmp_path / "pending")


def test_unlisted_miss_and_stale_row_in_both_orders():
    missed = {"cs1p0": ["write_tau"], "cs0p5": []}
    rows = {("cs0p5", "write_tau")}
    assert writecheck.judge(missed, rows) == ([("cs1p0", "write_tau")], [("cs0p5", "write_tau")])
    missed = {"cs1p0": [], "cs0p5": ["write_tau"]}
    rows = {("cs1p0", "write_tau")}
    assert writecheck.judge(missed, rows) == ([("cs0p5", "write_tau")], [("cs1p0", "write_tau")])


def test_listed_miss_passes():
    assert writecheck.judge({"cs1p0": ["write_tau"]}, {("cs1p0", "write_tau")}) == ([], [])


def test_row_of_a_variant_not_run_is_kept():
    assert writecheck.judge({"cs1p0": []}, {("cs0p5", "write_tau")}) == ([], [])


# ------------------------------------------------------------------------------
# long-track deck from write.sp
# ------------------------------------------------------------------------------
MODEL_LINES = [".lib /kit/cornerMOSlv.lib mos_ss", ".lib /kit/cornerCAP.lib cap_wcs"]
PARAMS = {"vdd": 1.2, "range_v": 0.5, "period_ns": 62, "track_ns": 60}


def bench_text():
    return writecheck.BENCH.read_text()


def test_deck_from_write_sp():
    text = writecheck.settle_deck(bench_text(), MODEL_LINES, 85, PARAMS)
    lines = [" ".join(line.split()) for line in text.splitlines()]
    assert lines[0] == bench_text().splitlines()[0]
    for line in (*MODEL_LINES, ".temp 85", ".include sca_cell.spice", ".include write_amp.spice",
                 ".include ret_buf.spice", ".param period_ns = 62", ".param track_ns = 60",
                 "wrdata settle_clocked.txt cs1 cs2", "wrdata settle_up.txt cs1", "wrdata settle_down.txt cs2",
                 'echo "settle.up_start_s = $&up_start"', 'echo "settle.settled_s = $&settled"'):
        assert lines.count(line) == 1, line
    assert not any("cornerMOSlv.lib mos_tt" in line or "../../build" in line for line in lines)
    assert lines.index("wrdata settle_clocked.txt cs1 cs2") > lines.index("tran 1n $clocked_stop 0 0.2n")
    assert lines.index("wrdata settle_down.txt cs2") < lines.index("alterparam up_end = 1")
    assert lines.index("wrdata settle_up.txt cs1") > lines.index("alterparam up_end = 1")


def test_deck_keeps_every_other_line():
    original = bench_text().splitlines()
    derived = writecheck.settle_deck(bench_text(), MODEL_LINES, 85, PARAMS).splitlines()
    kept = [line for line in original if not line.startswith((".lib", ".include", ".param period_ns",
                                                              ".param track_ns", ".param vdd", ".param range_v"))]
    assert [line for line in derived if line in kept] == kept


@pytest.mark.parametrize("anchor", list(writecheck.ANCHORS))
def test_missing_anchor_fails_naming_it(anchor):
    lines = [line for line in bench_text().splitlines() if " ".join(line.split()) != anchor]
    with pytest.raises(WriteCheckError, match=re.escape(anchor)):
        writecheck.settle_deck("\n".join(lines), MODEL_LINES, 85, PARAMS)


def test_doubled_anchor_fails():
    anchor = next(iter(writecheck.ANCHORS))
    text = bench_text().replace(".endc", anchor + "\n.endc")
    with pytest.raises(WriteCheckError, match="2 lines"):
        writecheck.settle_deck(text, MODEL_LINES, 85, PARAMS)


@pytest.mark.parametrize("start, name", [(".lib cornerCAP.lib", ".lib cornerCAP.lib"),
                                         (".include ../ret_buf.spice", ".include ret_buf.spice"),
                                         (".param track_ns", ".param track_ns")])
def test_missing_replaced_line_fails_naming_it(start, name):
    lines = [line for line in bench_text().splitlines() if not line.startswith(start)]
    with pytest.raises(WriteCheckError, match=name):
        writecheck.settle_deck("\n".join(lines), MODEL_LINES, 85, PARAMS)


# ------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------
START = 7e-9
REFERENCE = 0.3


def grid(stop_ns=40.0, step_ns=0.1):
    return np.round(np.arange(0, stop_ns + step_ns / 2, step_ns), 6) * 1e-9


def write_wave(path, time, columns, header=None):
    names = list(columns)
    lines = [" " + (header or " ".join(["time", *names]))]
    for index, moment in enumerate(time):
        lines.append(" " + " ".join(f"{value:.12e}" for value in [moment, *(columns[n][index] for n in names)]))
    path.write_text("\n".join(lines) + "\n")
    return path


def settling(time, amplitude, tau_ns=5.0, period_ns=None):
    after = np.clip(time - START, 0, None) * 1e9
    ring = np.cos(2 * np.pi * after / period_ns) if period_ns else 1.0
    return REFERENCE + amplitude * np.exp(-after / tau_ns) * ring


@pytest.mark.parametrize("amplitude", [-0.010, 0.010])
def test_error_sign_follows_the_reference(tmp_path, amplitude):
    time = grid()
    path = write_wave(tmp_path / "clocked.txt", time, {"cs1": settling(time, amplitude)})
    read_time, columns = writecheck.waveform(path, ("cs1",))
    found = writecheck.errors_mv(read_time, columns["cs1"], START, REFERENCE)
    for after in writecheck.SETTLE_TIMES_NS:
        expected = amplitude * 1e3 * math.exp(-after / 5.0)
        assert found[str(after)] == pytest.approx(expected, rel=1e-6)
        assert math.copysign(1, found[str(after)]) == math.copysign(1, amplitude)


def test_error_of_a_ringing_waveform_keeps_each_sign(tmp_path):
    time = grid()
    values = settling(time, -0.2, tau_ns=6.0, period_ns=8.0)
    path = write_wave(tmp_path / "clocked.txt", time, {"cs1": values, "cs2": -values})
    read_time, columns = writecheck.waveform(path, ("cs1", "cs2"))
    found = writecheck.errors_mv(read_time, columns["cs1"], START, REFERENCE)
    assert found["15"] < 0 < found["19"] and found["23"] < 0
    for after in writecheck.SETTLE_TIMES_NS:
        expected = -200 * math.exp(-after / 6.0) * math.cos(2 * math.pi * after / 8.0)
        assert found[str(after)] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("stop_ns, read_ns", [(START * 1e9 + 22.9, 30), (START * 1e9 + 18.0, 26)])
def test_waveform_that_ends_before_23_ns_fails(tmp_path, stop_ns, read_ns):
    time = grid(stop_ns)
    path = write_wave(tmp_path / "clocked.txt", time, {"cs1": settling(time, 0.01)})
    read_time, columns = writecheck.waveform(path, ("cs1",))
    with pytest.raises(WriteCheckError, match=f"does not reach {read_ns}.000 ns"):
        writecheck.errors_mv(read_time, columns["cs1"], START, REFERENCE)


def test_missing_waveform_fails(tmp_path):
    with pytest.raises(WriteCheckError, match="missing"):
        writecheck.waveform(tmp_path / "clocked.txt", ("cs1", "cs2"))


@pytest.mark.parametrize("text, match", [
    ("", "columns"),
    (" time cs1\n 0 0.1\n 1e-9 0.2\n", "columns 'time cs1 cs2'"),
    (" time cs1 cs2\n 0 0.1 0.2\n 1e-9 0.2 abc\n", "line 3"),
    (" time cs1 cs2\n 0 0.1 0.2\n 1e-9 0.2\n", "line 3"),
    (" time cs1 cs2\n 0 0.1 0.2\n 1e-9 0.2 0.3 0.4\n", "line 3"),
    (" time cs1 cs2\n 0 0.1 0.2\n 1e-9 nan 0.3\n", "finite"),
    (" time cs1 cs2\n 0 0.1 0.2\n 1e-9 0.2 inf\n", "finite"),
    (" time cs1 cs2\n 0 0.1 0.2\n", "fewer than two"),
    (" time cs1 cs2\n 0 0.1 0.2\n 2e-9 0.2 0.3\n 1e-9 0.2 0.3\n", "does not rise"),
])
def test_garbled_waveform_fails(tmp_path, text, match):
    path = tmp_path / "clocked.txt"
    path.write_text(text)
    with pytest.raises(WriteCheckError, match=match):
        writecheck.waveform(path, ("cs1", "cs2"))


# piecewise-linear share of the step: a fast edge that overshoots and rings
# back below 30 %, then a slow rise through both levels
RINGING = [(0.0, 0.0), (3.0, 1.2), (5.0, 0.2), (13.0, 1.0), (40.0, 1.0)]


@pytest.mark.parametrize("first, settled", [(-0.2, 0.3), (0.3, -0.2)])
def test_slew_takes_the_first_crossings_of_a_ringing_edge(tmp_path, first, settled):
    time = grid(START * 1e9 + 40, 0.05)
    after = (time - START) * 1e9
    share = np.interp(after, *zip(*RINGING))
    path = write_wave(tmp_path / "clocked.txt", time, {"cs1": first + share * (settled - first)})
    read_time, columns = writecheck.waveform(path, ("cs1",))
    found = writecheck.slew_ns(read_time, columns["cs1"], START, settled, START + 60e-9)
    # first crossings at 0.75 ns and 1.75 ns, the last ones at 6 ns and 10 ns
    assert found == pytest.approx((1.75 - 0.75) / 0.4, rel=1e-6)


def test_slew_that_never_covers_70_percent_fails(tmp_path):
    time = grid()
    values = 0.1 + 0.6 * 0.5 * np.clip((time - START) / 5e-9, 0, 1)
    with pytest.raises(WriteCheckError, match="70 %"):
        writecheck.slew_ns(time, values, START, 0.7, START + 60e-9)


def test_slew_without_a_step_fails():
    time = grid()
    with pytest.raises(WriteCheckError, match="settled value"):
        writecheck.slew_ns(time, np.full(time.size, 0.3), START, 0.3, START + 60e-9)


# ------------------------------------------------------------------------------
# one run's files
# ------------------------------------------------------------------------------
TIMING_LOG = """held_up_v           =  2.997002e-01
settle.up_start_s = 7E-09
settle.up_end_s = 6.7E-08
settle.blank_s = 2E-09
settle.settled_s = 1E-06
settle_error_mv = 0.0213
settle_error_mv = 0.0231
vret_mv = 1.3701
Total elapsed time (seconds) = 12.215
"""


def run_folder(tmp_path, write=("clocked", "up", "down")):
    time = np.round(np.arange(0, 129.05, 0.1), 6) * 1e-9
    up = settling(time, -0.5)
    down = -0.2 + (0.3 - (-0.2)) * np.exp(-np.clip(time - 69e-9, 0, None) / 5e-9)
    files = {"clocked": (time, {"cs1": up, "cs2": down})}
    for name, column, start in (("up", "cs1", 7e-9), ("down", "cs2", 69e-9)):
        quiet = np.concatenate((np.arange(0, 1000, 2.0), [1000.0])) * 1e-9 + start
        final = REFERENCE if name == "up" else -0.2
        files[name] = (quiet, {column: np.full(quiet.size, final)})
    for name in write:
        write_wave(tmp_path / writecheck.WAVEFORMS[name], *files[name])
    return writecheck.settle_printed(TIMING_LOG, "test")


def test_run_files_are_read(tmp_path):
    printed = run_folder(tmp_path)
    found = writecheck.settle_simulated(tmp_path, printed, 2.0)
    assert found["up"]["start_ns"] == pytest.approx(7.0) and found["down"]["start_ns"] == pytest.approx(69.0)
    assert found["up"]["error_mv"]["15"] == pytest.approx(-500 * math.exp(-3), rel=1e-6)
    assert found["down"]["error_mv"]["23"] == pytest.approx(500 * math.exp(-23 / 5), rel=1e-3)
    assert found["up"]["reference_v"] == REFERENCE and found["down"]["reference_v"] == -0.2


@pytest.mark.parametrize("missing", ["up", "down", "clocked"])
def test_reference_not_written_fails(tmp_path, missing):
    printed = run_folder(tmp_path, [name for name in ("clocked", "up", "down") if name != missing])
    with pytest.raises(WriteCheckError, match=writecheck.WAVEFORMS[missing]):
        writecheck.settle_simulated(tmp_path, printed, 2.0)


def test_short_reference_fails(tmp_path):
    printed = run_folder(tmp_path)
    path = tmp_path / writecheck.WAVEFORMS["up"]
    path.write_text("\n".join(path.read_text().splitlines()[:-10]) + "\n")
    with pytest.raises(WriteCheckError, match="does not reach 1007.000 ns"):
        writecheck.settle_simulated(tmp_path, printed, 2.0)


@pytest.mark.parametrize("blank_ns, match", [(2.5, "blanks 2 ns"), (1.0, "blanks")])
def test_deck_of_another_blank_fails(tmp_path, blank_ns, match):
    printed = run_folder(tmp_path)
    with pytest.raises(WriteCheckError, match=match):
        writecheck.settle_simulated(tmp_path, printed, blank_ns)


def test_deck_of_another_period_fails(tmp_path):
    printed = run_folder(tmp_path)
    with pytest.raises(WriteCheckError, match="period is 62 ns, not 25 ns"):
        writecheck.settle_simulated(tmp_path, printed, 2.0, track_ns=23)


def period_off(printed, shift_s):
    """The run's timing with the falling step, and so the period, moved by shift_s."""
    return dict(printed, **{"settle.up_end_s": printed["settle.up_end_s"] + shift_s})


def period_error(printed, blank_ns=2.0, track_ns=60.0):
    """How far the deck's period lies from its own, as settle_simulated computes it."""
    period = (printed["settle.up_end_s"] + printed["settle.blank_s"]) - printed["settle.up_start_s"]
    return abs(period - (track_ns + blank_ns) * 1e-9)


# Only an earlier falling step is tried within the tolerance, because a later
# one moves the reference past the end of its waveform.
@pytest.mark.parametrize("shift_s, accepted", [(-0.5e-12, True), (-2e-12, False), (2e-12, False)])
def test_period_within_the_tolerance_only(tmp_path, shift_s, accepted):
    printed = period_off(run_folder(tmp_path), shift_s)
    if accepted:
        found = writecheck.settle_simulated(tmp_path, printed, 2.0)
        assert found["down"]["start_ns"] == pytest.approx(69.0 + shift_s * 1e9, rel=1e-12)
        return
    with pytest.raises(WriteCheckError, match=r"period is 6\d\.\d+ ns, not 62 ns"):
        writecheck.settle_simulated(tmp_path, printed, 2.0)


# No float of the period lies exactly 1 ps from 62 ns, so the tolerance is
# set to the error of a deck 1 ps short and to the next float below it.
@pytest.mark.parametrize("below, accepted", [(False, True), (True, False)])
def test_period_at_the_tolerance_and_just_past_it(tmp_path, monkeypatch, below, accepted):
    printed = period_off(run_folder(tmp_path), -1e-12)
    error = period_error(printed)
    monkeypatch.setattr(writecheck, "TIME_TOLERANCE_S", math.nextafter(error, 0.0) if below else error)
    if accepted:
        writecheck.settle_simulated(tmp_path, printed, 2.0)
        return
    with pytest.raises(WriteCheckError, match="period"):
        writecheck.settle_simulated(tmp_path, printed, 2.0)


@pytest.mark.parametrize("name", writecheck.TIMING)
def test_missing_timing_fails(name):
    log = "\n".join(line for line in TIMING_LOG.splitlines() if not line.startswith(name))
    with pytest.raises(WriteCheckError, match=name):
        writecheck.settle_printed(log, "test")


@pytest.mark.parametrize("line", ["Error: measure  held_up_v  find(AT) : out of interval",
                                  "settle_error_mv = nan",
                                  "Warning: garbled line ignored"])
def test_trouble_in_the_log_fails(line):
    with pytest.raises(WriteCheckError, match="test"):
        writecheck.settle_printed(TIMING_LOG + line + "\n", "test")


# ------------------------------------------------------------------------------
# settling predictions
# ------------------------------------------------------------------------------
def hand_settling():
    return json.loads((CASES / "settling" / "settling.json").read_text())


def sizes_with(tmp_path, settling_section=None, drop=False):
    data = json.loads((CASES / "sizes" / "cs1p0_blocks.json").read_text())
    if not drop:
        data["settling"] = hand_settling() if settling_section is None else settling_section
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(data))
    return path


def test_settling_predictions_are_read(tmp_path):
    found = writecheck.settle_predictions(sizes_with(tmp_path), variant="cs1p0")
    assert found["tt"]["up"]["error_mv"] == {"15": -12.3, "19": 0.47, "23": -2.2}
    assert found["ff"]["down"]["slew_ns"] == 1.2


def test_missing_settling_section_fails(tmp_path):
    with pytest.raises(WriteCheckError, match="'settling'"):
        writecheck.settle_predictions(sizes_with(tmp_path, drop=True))


def edited_settling(path, value):
    return edited(hand_settling(), path, value)


@pytest.mark.parametrize("where, value", [
    ("ss", None), ("tt.down", None), ("tt.down", 3.0), ("ff.up.error_mv", None), ("ff.up.error_mv", [1, 2, 3]),
    ("ss.up.error_mv.19", None), ("ss.up.error_mv.19", "small"), ("ss.up.error_mv.19", math.nan),
    ("ss.up.error_mv.19", True), ("tt.up.slew_ns", None), ("tt.up.slew_ns", 0.0), ("tt.up.slew_ns", -5.1),
    ("tt.up.slew_ns", math.inf),
])
def test_garbled_settling_prediction_fails_naming_it(tmp_path, where, value):
    path = sizes_with(tmp_path, edited_settling(where, value))
    with pytest.raises(WriteCheckError, match=f"settling.{where.split('.')[0]}"):
        writecheck.settle_predictions(path)


@pytest.mark.parametrize("section", [[], "none", 3.0])
def test_settling_section_that_is_no_table_fails(tmp_path, section):
    with pytest.raises(WriteCheckError, match="'settling'"):
        writecheck.settle_predictions(sizes_with(tmp_path, section))


def test_settling_of_garbled_sizes_file_fails(tmp_path, cases_dir):
    with pytest.raises(writecheck.ToolError, match="garbled.json"):
        writecheck.settle_predictions(cases_dir / "sizes" / "garbled.json")


def test_settling_of_another_variant_fails(tmp_path):
    with pytest.raises(writecheck.ToolError, match="cs0p5"):
        writecheck.settle_predictions(sizes_with(tmp_path), variant="cs0p5")


# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, mark", [(1.399, ""), (1.401, "MISS"), (1 / 1.399, ""), (1 / 1.401, "MISS"),
                                         (1.4, ""), (1 / 1.4, "")])
@pytest.mark.parametrize("simulated", [2.0, -2.0])
def test_ratio_just_inside_and_outside_the_limit(ratio, mark, simulated):
    found, found_mark = writecheck.error_point(simulated * ratio, simulated)
    assert found == pytest.approx(ratio) and found_mark == mark


@pytest.mark.parametrize("predicted, simulated", [(-1.0, 1.0), (1.0, -1.0), (0.3, -0.03), (-0.03, 0.3)])
def test_opposite_signs_never_agree(predicted, simulated):
    ratio, mark = writecheck.error_point(predicted, simulated)
    assert ratio < 0 and mark == "MISS"


@pytest.mark.parametrize("predicted, simulated, mark", [
    (0.025, -0.025, "below resolution"),
    (-0.025, 0.0, "below resolution"),
    (0.0251, -0.02, "MISS"),
    (-0.02, 0.0251, "MISS"),
    (0.0251, 0.02, ""),
    (0.02, 0.0251, ""),
    (0.0351, 0.025, "MISS"),
    (0.025, 0.0351, "MISS"),
    (0.0, 0.0251, "MISS"),
    (0.0251, 0.0, "MISS"),
])
def test_resolution_floor(predicted, simulated, mark):
    assert writecheck.error_point(predicted, simulated)[1] == mark


@pytest.mark.parametrize("predicted, mark", [(1.199, ""), (1.201, "MISS"), (0.801, ""), (0.799, "MISS")])
def test_slew_limit(predicted, mark):
    ratio, found = writecheck.slew_point(predicted, 1.0)
    assert ratio == pytest.approx(predicted) and found == mark


@pytest.mark.parametrize("simulated", [0.0, -1.0, math.nan])
def test_slew_not_simulated_fails(simulated):
    with pytest.raises(WriteCheckError, match="slew"):
        writecheck.slew_point(1.0, simulated)


def point(ratio, mark="", kind="error", design="design"):
    return {"variant": "cs1p0", "design": design, "corner": "tt", "direction": "up", "kind": kind,
            "time": "15 ns", "simulated": 1.0, "predicted": ratio, "unit": "mV", "ratio": ratio, "mark": mark}


@pytest.mark.parametrize("ratios, expected", [((1.3, 1 / 1.5), 1 / 1.5), ((1.5, 1 / 1.3), 1.5),
                                              ((0.9, 3.0, -0.9), -0.9), ((0.2, -1.0), -1.0),
                                              ((1.2, 0.0), 0.0), ((2.0, math.inf), math.inf)])
def test_worst_ratio_in_both_orders(ratios, expected):
    for order in (ratios, ratios[::-1]):
        assert writecheck.worst([point(ratio) for ratio in order])["ratio"] == expected


def test_worst_leaves_out_points_below_resolution():
    points = [point(1.1), point(-5.0, "below resolution")]
    assert writecheck.worst(points)["ratio"] == 1.1
    assert writecheck.worst(points[1:]) is None


def simulated_run(corner="tt"):
    predicted = hand_settling()[corner]
    # the write path's model of the follower's search, twice the bench
    for entry in predicted.values():
        entry["path_error_mv"] = {key: value * 2 for key, value in entry["error_mv"].items()}
    simulated = {direction: {"error_mv": {key: value / 1.2 for key, value in entry["error_mv"].items()},
                             "envelope_mv": {key: value / 1.5 for key, value in entry["envelope_mv"].items()},
                             "slew_ns": entry["slew_ns"] * 1.3}
                 for direction, entry in predicted.items()}
    return {"variant": "cs1p0", "design": "design", "corner": corner, "simulated": simulated}, predicted


def test_compare_gives_each_point_of_a_run():
    run, predicted = simulated_run()
    points = writecheck.compare(run, predicted)
    assert [(p["direction"], p["kind"], p["time"]) for p in points] == [
        (d, k, t) for d in ("up", "down")
        for k, t in [("error", "15 ns"), ("error", "19 ns"), ("error", "23 ns"), ("path", "15 ns"),
                     ("path", "19 ns"), ("path", "23 ns"), ("envelope", "15 ns"), ("envelope", "19 ns"),
                     ("envelope", "23 ns"), ("slew", "slew")]]
    errors = [p for p in points if p["kind"] == "error"]
    assert all(p["ratio"] == pytest.approx(1.2) and p["mark"] == "" for p in errors)
    envelopes = [p for p in points if p["kind"] == "envelope"]
    assert all(p["ratio"] == pytest.approx(1.5) and p["mark"] == "beyond" for p in envelopes)
    paths = [p for p in points if p["kind"] == "path"]
    assert all(p["ratio"] == pytest.approx(2.4) and p["mark"] == "MISS" for p in paths)
    assert all(p["mark"] == "MISS" for p in points if p["kind"] == "slew")
    assert writecheck.settle_misses(points) == {("cs1p0", "design"): ["path", "slew"]}


# ------------------------------------------------------------------------------
# envelope of the error
# ------------------------------------------------------------------------------
def test_envelope_holds_a_ringing_error_through_zero():
    time = np.linspace(0, 70e-9, 7001)
    values = 0.3 + 2e-3 * np.exp(-time / 10e-9) * np.cos(2 * np.pi * time / 8e-9)
    found = writecheck.envelope_mv(time, values, 0.0, 60e-9, 0.3)
    # each envelope is the next peak of the ringing, at 16 ns, 20 ns and 24 ns
    assert found["15"] == pytest.approx(2 * np.exp(-1.6), rel=0.01)
    assert found["19"] == pytest.approx(2 * np.exp(-2.0), rel=0.01)
    assert found["23"] == pytest.approx(2 * np.exp(-2.4), rel=0.01)


def test_envelope_of_a_waveform_that_ends_early_fails():
    time = np.linspace(0, 50e-9, 501)
    with pytest.raises(WriteCheckError, match="does not reach"):
        writecheck.envelope_mv(time, np.full(501, 0.3), 0.0, 60e-9, 0.3)


@pytest.mark.parametrize("value", [None, 0.0, -0.2, math.nan])
def test_garbled_predicted_envelope_fails(tmp_path, value):
    data = hand_settling()
    if value is None:
        del data["ss"]["down"]["envelope_mv"]["19"]
    else:
        data["ss"]["down"]["envelope_mv"]["19"] = value
    path = sizes_with(tmp_path, data)
    with pytest.raises(WriteCheckError, match="envelope_mv.19"):
        writecheck.settle_predictions(path)


# ------------------------------------------------------------------------------
# rows of the settling comparison
# ------------------------------------------------------------------------------
def test_settle_rows_are_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("llascasizer:settle_model:cs1p0:rejected:error  ratio 0.25 at ss up 23 ns\n"
                    "llascasizer:write_model:cs1p0:write_tau  not read here\n")
    assert writecheck.settle_listed(path) == {("cs1p0", "rejected", "error")}


@pytest.mark.parametrize("row", ["llascasizer:settle_model:cs1p0:design:error",
                                 "llascasizer:settle_model:nokit:design:error  a reason",
                                 "llascasizer:settle_model:cs1p0:other:error  a reason",
                                 "llascasizer:settle_model:cs1p0:design:tau  a reason",
                                 "llascasizer:settle_model:cs1p0:error  a reason",
                                 "llascasizer:settle_model:cs1p0:design:error:tt  a reason"])
def test_garbled_settle_row_fails(tmp_path, row):
    path = tmp_path / "pending"
    path.write_text(row + "\n")
    with pytest.raises(WriteCheckError, match="design"):
        writecheck.settle_listed(path)


def test_unlisted_settle_miss_and_stale_row_in_both_orders():
    points = [point(2.0, "MISS", design="rejected"), point(1.0, design="design")]
    rows = {("cs1p0", "design", "error")}
    assert writecheck.settle_judge(points, rows) == ([("cs1p0", "rejected", "error")],
                                                     [("cs1p0", "design", "error")])
    points = [point(1.0, design="rejected"), point(2.0, "MISS", design="design")]
    rows = {("cs1p0", "rejected", "error")}
    assert writecheck.settle_judge(points, rows) == ([("cs1p0", "design", "error")],
                                                     [("cs1p0", "rejected", "error")])


def test_listed_settle_miss_passes_and_other_kind_is_stale():
    points = [point(2.0, "MISS"), point(1.0, kind="slew")]
    rows = {("cs1p0", "design", "error"), ("cs1p0", "design", "slew")}
    assert writecheck.settle_judge(points, rows) == ([], [("cs1p0", "design", "slew")])


def test_settle_row_of_a_design_not_run_is_kept():
    assert writecheck.settle_judge([point(1.0)], {("cs1p0", "rejected", "slew")}) == ([], [])


def test_case_designs_are_found_in_their_folders():
    found = {design.name: design for design in writecheck.designs(["cs0p5"])}
    assert found["design"].folder == Path("build/cs0p5")
    assert found["design"].spec == Path("specs/cs0p5.toml")
    assert found["rejected"].folder == Path("build/designs/rejected/cs0p5")
    assert found["rejected"].spec == Path("specs/cs0p5.toml")
    assert found["rejected"].sizes == Path("build/designs/rejected/cs0p5/sizes.json")


# ------------------------------------------------------------------------------
# one run with ngspice
# ------------------------------------------------------------------------------
def test_settle_run_of_one_design_at_tt(tmp_path, kit):
    build = ROOT / "build" / "cs1p0"
    data = json.loads((build / "sizes.json").read_text())
    data["settling"] = hand_settling()
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(data))
    design = writecheck.Design("design", "cs1p0", ROOT / "specs" / "cs1p0.toml", build, sizes)

    plan = writecheck.settle_plan([design], ("tt",), kit)
    runs, points = writecheck.settle(plan, tmp_path / "out", 1, kit)
    assert len(runs) == 1 and len(points) == 20
    run = runs[0]
    assert (tmp_path / "out" / "settle" / "cs1p0" / "design" / "tt" / "settle_clocked.txt").is_file()
    assert run["ngspice_s"] > 0
    assert run["simulated"]["up"]["start_ns"] == pytest.approx(7.0)
    assert run["simulated"]["down"]["start_ns"] == pytest.approx(69.0)
    # across Cs at the end of each step: the new level less VRET
    spec = writecheck.specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)
    low, high = spec.vin_range
    vret = spec["levels.vret_v"]
    assert run["simulated"]["up"]["reference_v"] == pytest.approx(high - vret, abs=0.01)
    assert run["simulated"]["down"]["reference_v"] == pytest.approx(low - vret, abs=0.01)
    for item in points:
        assert math.isfinite(item["simulated"]) and item["simulated"] != 0
        assert item["ratio"] == item["predicted"] / item["simulated"]
        assert item["mark"] in ("", "MISS", "beyond", "below resolution")
    assert writecheck.worst(points) is not None
    assert "settling, cs1p0 design" in writecheck.settle_report(runs, points)


def test_settle_deck_carries_the_wiring_of_the_spec(tmp_path, kit):
    build = ROOT / "build" / "cs1p0"
    data = json.loads((build / "sizes.json").read_text())
    data["settling"] = hand_settling()
    sizes = tmp_path / "sizes.json"
    sizes.write_text(json.dumps(data))
    text = (ROOT / "specs" / "cs1p0.toml").read_text()
    for field, value in (("write_pf", 0.2), ("write_ohm", 150), ("return_pf", 0.3), ("return_ohm", 80)):
        text = re.sub(rf"(?m)^{field}\s*=[^#\n]*", f"{field} = {value} ", text)
    spec = tmp_path / "cs1p0.toml"
    spec.write_text(text)
    design = writecheck.Design("design", "cs1p0", spec, build, sizes)

    (work, _) = writecheck.settle_plan([design], ("tt",), kit)
    lines = [" ".join(line.split()) for line in work[0][3].splitlines()]
    for line in (".param write_pf = 0.2", ".param write_ohm = 150", ".param return_pf = 0.3",
                 ".param return_ohm = 80"):
        assert lines.count(line) == 1, line


def test_default_variants_are_the_specification_files(tmp_path):
    assert writecheck.variants() == writecheck.specmod.variants(ROOT / "specs")
    (tmp_path / "cs0p7.toml").write_text("")
    (tmp_path / "hand").mkdir()
    (tmp_path / "hand" / "cs1p0.toml").write_text("")
    assert writecheck.variants(tmp_path) == ["cs0p7"]
    with pytest.raises(WriteCheckError, match="holds no specification file"):
        writecheck.variants(tmp_path / "hand" / "none")


def test_rows_may_name_any_variant_of_a_specification_file(tmp_path):
    path = tmp_path / "pending"
    path.write_text("llascasizer:write_model:cs0p7:write_tau  a reason\n"
                    "llascasizer:settle_model:cs0p7:design:path  a reason\n")
    assert writecheck.listed(path, ["cs0p7"]) == {("cs0p7", "write_tau")}
    assert writecheck.settle_listed(path, ["cs0p7"]) == {("cs0p7", "design", "path")}
    with pytest.raises(WriteCheckError, match="a variant of cs0p5, cs1p0"):
        writecheck.listed(path, ["cs0p5", "cs1p0"])


def test_variant_without_a_specification_file_is_refused(tmp_path, capsys):
    with pytest.raises(SystemExit):
        writecheck.main(["--variant", "cs0p7", "--specs", str(ROOT / "specs")])
    assert "no specification file" in capsys.readouterr().err


@pytest.mark.parametrize("order", [1, -1])
def test_end_of_track_takes_the_worst_envelope_at_23_ns(order):
    points = [dict(point(0.7, kind="envelope"), time="23 ns"), dict(point(1.3, kind="envelope"), time="23 ns"),
              dict(point(0.2, kind="envelope"), time="15 ns"), point(0.1)][::order]
    assert writecheck.end_of_track(points)["ratio"] == 0.7


# ------------------------------------------------------------------------------
# write-path current
# ------------------------------------------------------------------------------
SUPPLY_LOG = """supply_a            =  -2.558608e-04 from=  0.000000e+00 to=  5.500000e-08
settle_error_mv = 0.013
settle_up_mv = 0.013
vret_mv = 4.0895
supply_ua = 255.861
Total elapsed time (seconds) = 4.852
"""


def supply_log(line):
    return SUPPLY_LOG.replace("supply_ua = 255.861", line)


def test_supply_is_read():
    assert writecheck.supply_printed(SUPPLY_LOG, "test") == 255.861


def test_missing_supply_line_fails():
    with pytest.raises(WriteCheckError, match="no line 'supply_ua"):
        writecheck.supply_printed(supply_log("vret_down_mv = 4.0992"), "test")


@pytest.mark.parametrize("line", ["supply_ua = abc", "supply_ua =", "supply_ua = 255.8.6",
                                  "supply_ua = nan", "supply_ua = inf"])
def test_garbled_supply_fails(line):
    with pytest.raises(WriteCheckError, match="supply_ua = .* is not (a number|finite)"):
        writecheck.supply_printed(supply_log(line), "test")


@pytest.mark.parametrize("line", ["supply_ua = -255.861", "supply_ua = 0", "supply_ua = -1e-3"])
def test_supply_of_the_wrong_sign_fails(line):
    with pytest.raises(WriteCheckError, match="not a current drawn from VDD"):
        writecheck.supply_printed(supply_log(line), "test")


def test_doubled_supply_line_fails():
    with pytest.raises(WriteCheckError, match="printed 2 times"):
        writecheck.supply_printed(SUPPLY_LOG + "supply_ua = 255.861\n", "test")


def test_trouble_beside_the_supply_fails():
    with pytest.raises(WriteCheckError, match="test: Error"):
        writecheck.supply_printed("Error: no such vector vddwp#branch\n" + SUPPLY_LOG, "test")


@pytest.mark.parametrize("share, mark", [(1.099, ""), (1.101, "MISS"), (0.901, ""), (0.899, "MISS")])
def test_supply_just_inside_and_outside_10_percent(share, mark):
    error, found = writecheck.supply_point(264.0 * share, 264.0)
    assert error == pytest.approx(share - 1) and found == mark


def supply_blocks(write_amp=134.4, ret_buf=129.6):
    return {"write_amp": {"predicted": {"ss": {"supply_ua": write_amp}}},
            "ret_buf": {"predicted": {"ss": {"supply_ua": ret_buf}}}}


def test_supply_predictions_are_read():
    assert writecheck.supply_predictions(supply_blocks()) == {"write_amp": 134.4, "ret_buf": 129.6}


@pytest.mark.parametrize("block", ["write_amp", "ret_buf"])
@pytest.mark.parametrize("value", [None, "fast", 0.0, -120.0, math.nan, math.inf, True])
def test_garbled_supply_prediction_fails(block, value):
    data = supply_blocks(**{block: value})
    if value is None:
        del data[block]["predicted"]["ss"]["supply_ua"]
    with pytest.raises(WriteCheckError, match=f"{block} supply_ua at ss"):
        writecheck.supply_predictions(data)


def power_result(mark, errors=None):
    return {"variant": "cs1p0", "errors": errors or {figure: 0.0 for figure in FIGURES}, "limit": LIMIT,
            "power": {"mark": mark}}


@pytest.mark.parametrize("mark, expected", [("", []), ("MISS", ["write_supply"])])
def test_supply_miss_is_judged_with_the_figures(mark, expected):
    assert writecheck.result_misses(power_result(mark)) == expected


def test_supply_miss_beside_a_figure_miss():
    errors = dict({figure: 0.0 for figure in FIGURES}, write_pm=0.3)
    assert writecheck.result_misses(power_result("MISS", errors)) == ["write_pm", "write_supply"]


def test_supply_row_is_read(tmp_path):
    path = tmp_path / "pending"
    path.write_text("llascasizer:write_model:cs0p5:write_supply  a reason\n")
    assert writecheck.listed(path) == {("cs0p5", "write_supply")}


def test_report_gives_the_supply():
    result = {"variant": "cs1p0", "corner": "ss", "temp_c": 85.0, "simulated": SIMULATED,
              "predicted": SIMULATED, "errors": {figure: 0.0 for figure in FIGURES}, "limit": LIMIT,
              "ngspice_s": 10.0, "deck": "run",
              "power": {"simulated_ua": 290.0, "predicted_ua": 264.0, "error": 290.0 / 264.0 - 1,
                        "blocks_ua": {"write_amp": 134.4, "ret_buf": 129.6}, "limit": 0.10, "mark": "",
                        "deck": "run/power"}}
    text = writecheck.report([result])
    assert ("write-path supply 290.0 uA simulated, 264.0 uA predicted (write_amp 134.4 uA, "
            "ret_buf 129.6 uA), +9.85 % of the prediction, within 10 % (run/power)") in text
    result["power"].update(simulated_ua=291.0, error=291.0 / 264.0 - 1, mark="MISS")
    assert "+10.23 % of the prediction, MISS, beyond 10 %" in writecheck.report([result])


def test_power_run_without_a_bench_fails(tmp_path):
    with pytest.raises(WriteCheckError, match="write.sp is missing"):
        writecheck.power_run("cs1p0", MODEL_LINES, 85, tmp_path, tmp_path / "run", None)


def test_power_run_without_a_netlist_fails(tmp_path):
    (tmp_path / "cs1p0" / "benches").mkdir(parents=True)
    (tmp_path / "cs1p0" / "benches" / "write.sp").write_text(bench_text())
    with pytest.raises(WriteCheckError, match="sca_cell.spice is missing"):
        writecheck.power_run("cs1p0", MODEL_LINES, 85, tmp_path, tmp_path / "run", None)


def test_power_deck_keeps_the_bench_without_waveforms():
    text = writecheck.settle_deck(bench_text(), MODEL_LINES, 85, {}, anchors={})
    lines = [" ".join(line.split()) for line in text.splitlines()]
    assert 'echo "supply_ua = $&supply"' in lines and ".param period_ns = 25" in lines
    assert not any(line.startswith("wrdata") for line in lines)


# ------------------------------------------------------------------------------
# ports of the servoed ret_buf
# ------------------------------------------------------------------------------
class LevelSpec:
    vdd = 1.2
    vin_range = (0.05, 0.55)

    def __getitem__(self, field):
        return {"levels.vret_v": 0.30, "levels.vcmr_v": 0.45}[field]


def deck_lines(name):
    nodes = {"write_amp": {"FA": 0.5}, "ret_buf": {"VG": 0.9}}
    return writecheck.ac_deck(LevelSpec(), MODEL_LINES, 85, nodes, name).splitlines()


def instance(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, name
    return found[0]


@pytest.mark.parametrize("name", ["bandwidth.sp", "impedance.sp", "loop_write.sp"])
def test_closed_ret_buf_ties_inn_to_rep(name):
    prefix = writecheck.AC_COPIES[name][0]
    lines = deck_lines(name)
    assert instance(lines, f"x{prefix}return") == [f"x{prefix}return", "vrefw", f"{prefix}rep", f"{prefix}rep",
                                                   f"{prefix}ret", "ibr", "vdd", "0", "ret_buf"]
    assert not any(line.startswith(f"l{prefix}r ") for line in lines)


@pytest.mark.parametrize("name", ["loop_closed.sp", "loop_open.sp"])
def test_broken_ret_buf_breaks_its_servo_between_rep_and_inn(name):
    prefix = writecheck.AC_COPIES[name][0]
    lines = deck_lines(name)
    assert instance(lines, f"x{prefix}return") == [f"x{prefix}return", "vrefw", f"{prefix}rinn", f"{prefix}rep",
                                                   f"{prefix}ret", "ibr", "vdd", "0", "ret_buf"]
    assert instance(lines, f"l{prefix}r") == [f"l{prefix}r", f"{prefix}rep", f"{prefix}rinn", "1t"]
    assert instance(lines, f"c{prefix}r") == [f"c{prefix}r", f"{prefix}rinn", f"{prefix}inj", "1"]
    assert f"let t{prefix} = -v({prefix}rep)/v({prefix}rinn)" in lines
    # the row stays on the return bus
    assert instance(lines, f"x{prefix}c0")[2] == f"{prefix}ret"


def test_nodesets_leave_out_the_ports():
    nodes = ("IB", "VBP", "TAIL", "N1", "DB", "VG", "REP", "OUT")
    assert writecheck.nodeset_nodes(nodes) == ["VBP", "TAIL", "N1", "DB", "VG"]


def test_nodeset_names_a_node_inside_ret_buf():
    lines = deck_lines("loop_closed.sp")
    assert ".nodeset v(xkreturn.vg)={ret_buf_vg}" in lines


def test_write_bench_ties_inn_to_rep_on_the_write_path_supply():
    lines = [line.split() for line in bench_text().splitlines() if not line.startswith("*")]
    assert instance(bench_text().splitlines(), "xreturn") == ["xreturn", "vrefw", "rep", "rep", "ret",
                                                             "ib_return", "vddwp", "0", "ret_buf"]
    assert instance(bench_text().splitlines(), "xwrite")[-3:] == ["vddwp", "0", "write_amp"]
    assert ["ibw", "vddwp", "ib_write", "{ibias}"] in lines and ["ibr", "vddwp", "ib_return", "{ibias}"] in lines
    on_supply = [line[0] for line in lines if "vddwp" in line[1:]]
    assert sorted(on_supply) == ["ibr", "ibw", "vddwp", "xreturn", "xwrite"]


def test_write_bench_measures_the_supply_over_the_clocked_run():
    lines = [" ".join(line.split()) for line in bench_text().splitlines()]
    measure = lines.index("meas tran supply_a avg i(vddwp) from=0 to=$&down_end")
    first = lines.index("tran 1n $clocked_stop 0 0.2n")
    assert first < measure < lines.index("reset")
    assert "let supply = -1e6 * {$clocked}.supply_a" in lines
    assert lines.count('echo "supply_ua = $&supply"') == 1


def test_loop_bench_breaks_the_servo_between_rep_and_inn():
    lines = (ROOT / "benches" / "loop" / "loop.sp").read_text().splitlines()
    assert instance(lines, "xreturn_a")[1:4] == ["vrefw", "rep_a", "rep_a"]
    for copy in ("b", "c"):
        assert instance(lines, f"xreturn_{copy}")[1:5] == ["vrefw", f"inn_{copy}", f"rep_{copy}", f"ret_{copy}"]
        assert instance(lines, f"lbreak_{copy}")[1:3] == [f"rep_{copy}", f"inn_{copy}"]
        assert instance(lines, f"cbreak_{copy}")[1:3] == [f"inn_{copy}", "probe"]
    text = " ".join(" ".join(lines).split())
    assert "let ret_buf_closed = -v(rep_b) / v(inn_b)" in text
    assert "let ret_buf_open = -v(rep_c) / v(inn_c)" in text


# A stand-in ret_buf of the new ports draws a set current from VDD and
# sinks IB, so the bench's supply can be checked without the sized netlist.
STAND_IN = """.subckt ret_buf INP INN REP OUT IB VDD VSS
eout OUT VSS INP VSS 1
erep REP VSS INP VSS 1
vib  IB  VSS 0.5
idraw VDD VSS {draw}u
.ends ret_buf
"""


def test_power_run_measures_the_write_path_supply_at_ss(tmp_path, kit):
    from llascasizer import netlist
    spec = writecheck.specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)
    corner = next(entry for entry in spec.corners if entry.name == "ss")
    model_lines = [f".lib {kit.mos_lib} {kit.mos_corner(corner.process)}", f".lib {kit.cap_lib} cap_{corner.cap}"]
    found = {}
    for draw in (100, 200):
        build = tmp_path / f"build{draw}"
        (build / "cs1p0" / "benches").mkdir(parents=True)
        (build / "cs1p0" / "benches" / "write.sp").write_text(netlist.bench("write", spec))
        for name in ("sca_cell", "write_amp"):
            (build / "cs1p0" / f"{name}.spice").write_text((ROOT / "build" / "cs1p0" / f"{name}.spice").read_text())
        (build / "cs1p0" / "ret_buf.spice").write_text(STAND_IN.format(draw=draw))
        found[draw], folder = writecheck.power_run("cs1p0", model_lines, corner.temp_c, build, tmp_path / f"run{draw}",
                                                   kit)
        assert (folder / "write.log").is_file() and (folder / ".spiceinit").is_file()
    assert found[200] - found[100] == pytest.approx(100, abs=0.5)
    # write_amp and both 10 uA bias inputs come on top of the stand-in's draw
    assert found[100] > 120
