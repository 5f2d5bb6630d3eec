# ------------------------------------------------------------------------------
# test_decks.py: ngspice batch runs and figure parsing
# ------------------------------------------------------------------------------
from pathlib import Path

import pytest

from llascasizer import decks

CASES = Path(__file__).parent / "cases" / "decks"


# ------------------------------------------------------------------------------
# parsing
# ------------------------------------------------------------------------------
def test_figures_are_read():
    figures, problems = decks.parse("ron.tt.n_ohm_um_100mv  = 736.731\nleak.s2_pa[0.03] = 4.5e+01\n")
    assert problems == []
    assert figures == {"ron.tt.n_ohm_um_100mv": 736.731, "leak.s2_pa[0.03]": 45.0}


def test_figure_named_error_is_no_trouble():
    figures, problems = decks.parse("rate.track_error_cell0_mv = -0.0007\n")
    assert problems == [] and figures["rate.track_error_cell0_mv"] == -0.0007


@pytest.mark.parametrize("value", ["", "abc", "1.0 2.0", "nan", "inf", "-inf"])
def test_garbled_figure_fails(value):
    figures, problems = decks.parse(f"cell.tau_ns = 0.9\ncell.ron_ohm = {value}\n")
    assert "cell.ron_ohm" not in figures
    assert any("cell.ron_ohm" in problem for problem in problems)


@pytest.mark.parametrize("line", [
    "Error: measure  late  find(AT) : out of interval",
    " meas tran late find v(in) at=50n failed!",
    "Warning: 'r2 mid 0' is not a valid resistor instance line, ignored!",
    "Error: no such vector v(x)",
])
def test_trouble_line_fails(line):
    figures, problems = decks.parse(f"cell.tau_ns = 0.9\n{line}\n")
    assert figures == {"cell.tau_ns": 0.9}
    assert len(problems) == 1 and line.strip() in problems[0]


def test_log_without_figures_fails():
    assert decks.parse("Note: Simulation executed from .control section\n")[1] == ["no figure was printed"]


# ------------------------------------------------------------------------------
# runs
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def results(tmp_path_factory):
    out = tmp_path_factory.mktemp("decks")
    names = ["divider.sp", "broken.sp", "silent.sp", "badmeas.sp", "absent.sp"]
    return {deck: (figures, problems) for deck, figures, problems in decks.run(CASES, out, names)}, out


def test_good_deck_passes(results):
    figures, problems = results[0]["divider.sp"]
    assert problems == []
    assert figures["divider.mid_v"] == pytest.approx(0.5)


def test_spiceinit_is_beside_the_decks(results):
    assert (results[1] / ".spiceinit").is_file()


@pytest.mark.parametrize("deck, words", [
    ("broken.sp", "ignored"),
    ("silent.sp", "no figure"),
    ("badmeas.sp", "failed"),
    ("absent.sp", "missing"),
])
def test_bad_deck_fails(results, deck, words):
    problems = results[0][deck][1]
    assert any(words in problem for problem in problems), problems


def test_missing_folder_fails(tmp_path):
    with pytest.raises(decks.DeckError, match="missing"):
        decks.run(tmp_path / "nothing", tmp_path / "out")


def test_command_exits_non_zero_on_a_bad_deck(tmp_path):
    assert decks.main([str(CASES), str(tmp_path), "divider.sp"]) == 0
    assert decks.main([str(CASES), str(tmp_path), "divider.sp", "silent.sp"]) == 1
    assert "divider.mid_v = 0.5" in (tmp_path / "figures.txt").read_text()


# ------------------------------------------------------------------------------
# a figure printed once
# ------------------------------------------------------------------------------
def test_printed_once_reads_the_value():
    assert decks.printed_once("x = 1\nvret_mv = -2.5\n", "vret_mv", "log") == -2.5


@pytest.mark.parametrize("text, message", [
    ("x = 1\n", "no line 'vret_mv = ...'"),
    ("vret_mv = 1\nvret_mv = 2\n", "printed 2 times"),
    ("vret_mv = 1.2.3\n", "is not a number"),
    ("vret_mv = nan\n", "is not finite"),
])
def test_printed_once_refuses_a_missing_doubled_or_garbled_figure(text, message):
    with pytest.raises(decks.DeckError, match=message):
        decks.printed_once(text, "vret_mv", "log")
