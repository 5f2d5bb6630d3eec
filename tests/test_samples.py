# ------------------------------------------------------------------------------
# test_samples.py: reader of the mismatch samples of signoff sim
# ------------------------------------------------------------------------------
import statistics

import pytest

from llascasizer import samples
from llascasizer.samples import Sample, SamplesError

LOG = """Circuit: * run at tt, 1.2 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 1
{line}
Note: Simulation executed from .control section
"""


def sim_folder(tmp_path, values, corner="tt", bench="vret", figure="vret_mv"):
    """A sim folder as signoff writes it, one run per sample from sample 1 on."""
    for index, number in enumerate(values, 1):
        run = tmp_path / "spec" / bench / f"{corner}_sample_{index}"
        run.mkdir(parents=True)
        line = number if isinstance(number, str) else f"{figure} = {number:g}"
        (run / "run.log").write_text(LOG.format(line=line))
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    return tmp_path


def spread(count, worst=None, at=None):
    """count small unequal values, with worst at sample at."""
    values = [0.5 + 0.01 * index for index in range(count)]
    if worst is not None:
        values[at - 1] = worst
    return values


# ------------------------------------------------------------------------------
# worst, mean and sigma
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("at", [1, 30])
@pytest.mark.parametrize("worst", [7.5, -7.5])
def test_worst_keeps_sign_and_index(tmp_path, at, worst):
    found = samples.read(sim_folder(tmp_path, spread(30, worst, at)))
    assert samples.summary(found).worst == Sample(at, worst)


@pytest.mark.parametrize("first, last, expected", [(-5.001, 5.0, Sample(1, -5.001)),
                                                   (5.0, -5.001, Sample(30, -5.001)),
                                                   (5.001, -5.0, Sample(1, 5.001)),
                                                   (-5.0, 5.001, Sample(30, 5.001))])
def test_worst_just_past_the_other_end(tmp_path, first, last, expected):
    values = spread(30)
    values[0], values[-1] = first, last
    found = samples.read(sim_folder(tmp_path, values))
    assert samples.summary(found).worst == expected


def test_mean_and_sigma(tmp_path):
    values = spread(30, -3.25, 12)
    result = samples.summary(samples.read(sim_folder(tmp_path, values)))
    assert result.mean == pytest.approx(statistics.fmean(values))
    assert result.sigma == pytest.approx(statistics.stdev(values))
    assert result.count == 30


def test_samples_in_index_order(tmp_path):
    found = samples.read(sim_folder(tmp_path, spread(30, 9.0, 10)))
    assert [sample.index for sample in found] == list(range(1, 31))
    assert found[9] == Sample(10, 9.0)


def test_other_corners_are_left_out(tmp_path):
    sim_folder(tmp_path, spread(30))
    sim_folder(tmp_path, spread(2, 99.0, 1), corner="ss")
    assert samples.summary(samples.read(tmp_path)).worst.value < 1


def test_spec_folder_as_printed(tmp_path):
    sim_folder(tmp_path, spread(30, -2.0, 4))
    assert samples.summary(samples.read(tmp_path / "spec")).worst == Sample(4, -2.0)


# ------------------------------------------------------------------------------
# count
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("count", [29, 31])
def test_count_other_than_asked_fails(tmp_path, count):
    with pytest.raises(SamplesError, match=f"{count} samples at tt, not the 30 asked"):
        samples.read(sim_folder(tmp_path, spread(count)))


def test_no_samples_fails(tmp_path):
    (tmp_path / "spec" / "vret" / "tt").mkdir(parents=True)
    with pytest.raises(SamplesError, match="0 samples"):
        samples.read(tmp_path)


def test_one_sample_has_no_sigma():
    with pytest.raises(SamplesError, match="too few"):
        samples.summary([Sample(1, 1.0)])


# ------------------------------------------------------------------------------
# missing and garbled input
# ------------------------------------------------------------------------------
def test_missing_folder_fails(tmp_path):
    with pytest.raises(SamplesError, match="no runs of bench vret"):
        samples.read(tmp_path)


def test_missing_log_fails(tmp_path):
    sim_folder(tmp_path, spread(30))
    (tmp_path / "spec" / "vret" / "tt_sample_17" / "run.log").unlink()
    with pytest.raises(SamplesError, match="run log is missing"):
        samples.read(tmp_path)


def test_missing_figure_fails(tmp_path):
    values = spread(30)
    values[29] = "vret_up_mv = 1.0"
    with pytest.raises(SamplesError, match="no line 'vret_mv = ...'"):
        samples.read(sim_folder(tmp_path, values))


@pytest.mark.parametrize("line", ["vret_mv = 1.2.3", "vret_mv = failed", "vret_mv = nan", "vret_mv = inf",
                                  "vret_mv = "])
def test_garbled_value_fails(tmp_path, line):
    values = spread(30)
    values[0] = line
    with pytest.raises(SamplesError, match="not (a number|finite)"):
        samples.read(sim_folder(tmp_path, values))


def test_figure_printed_twice_fails(tmp_path):
    values = spread(30)
    values[5] = "vret_mv = 1.0\nvret_mv = 2.0"
    with pytest.raises(SamplesError, match="printed 2 times"):
        samples.read(sim_folder(tmp_path, values))


def test_ngspice_error_fails(tmp_path):
    values = spread(30)
    values[3] = "Error: no such vector ret\nvret_mv = 1.0"
    with pytest.raises(SamplesError, match="void"):
        samples.read(sim_folder(tmp_path, values))


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def test_main_prints_worst(tmp_path, capsys):
    sim_folder(tmp_path, spread(30, -8.25, 30))
    assert samples.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "worst    -8.25 (sample 30)" in out


def test_main_fails_on_wrong_count(tmp_path, capsys):
    sim_folder(tmp_path, spread(30))
    assert samples.main([str(tmp_path), "--count", "20"]) == 1
    assert "not the 20 asked" in capsys.readouterr().err
