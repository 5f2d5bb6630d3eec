# ------------------------------------------------------------------------------
# test_writecheck.py: write-path predictions against a run at ss
# ------------------------------------------------------------------------------
import math

import pytest

from llascasizer import writecheck
from llascasizer.writecheck import FIGURES, LIMIT, WriteCheckError

SIMULATED = {"write_slew": 6.26, "write_tau": 0.956, "write_pm": 55.6,
             "return_zout": 168.5, "return_pm_open": 66.8, "return_pm_closed": 59.3}


def blocks(**changes):
    predicted = {"write_amp": {"slew_ns": 2.73, "tau_ns": 0.59, "pm_deg": 57.5},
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


# ------------------------------------------------------------------------------
# predictions of sizes.json
# ------------------------------------------------------------------------------
def test_predictions_are_read():
    found = writecheck.predictions(blocks())
    assert found["write_slew"] == 2.73 and found["return_pm_closed"] == 61.6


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
    assert writecheck.judge({"cs1p0": ["write_slew"]}, {("cs1p0", "write_slew")}) == ([], [])


def test_row_of_a_variant_not_run_is_kept():
    assert writecheck.judge({"cs1p0": []}, {("cs0p5", "write_slew")}) == ([], [])
