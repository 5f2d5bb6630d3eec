# ------------------------------------------------------------------------------
# test_laststage.py: the write path chosen by the benches
# ------------------------------------------------------------------------------
import math
from types import SimpleNamespace

import pytest

from llascasizer import laststage
from llascasizer import writepath

BOUNDS = {"write_settle": 0.25, "vret": 5.0, "write_supply": 430.0, "write_amp_pm": 60.0,
          "ret_buf_closed_pm": 45.0, "ret_buf_open_pm": 45.0}
CORNERS = ["tt", "ss", "ff"]


def met(**changes):
    """Bench figures of one corner that meet every bound, with changes."""
    figures = {"write_settle": 0.1, "vret": 2.0, "write_supply": 300.0, "write_amp_pm": 70.0,
               "ret_buf_closed_pm": 55.0, "ret_buf_open_pm": 55.0}
    figures.update(changes)
    return figures


def option(block, label, supply, **predicted):
    if block == "write_amp":
        values = {"write_part": 0.2, "write_supply": supply, "write_amp_pm": 70.0}
    else:
        values = {"return_part": 0.0, "vret": 1.0, "write_supply": supply, "ret_buf_closed_pm": 55.0,
                  "ret_buf_open_pm": 55.0}
    values.update(predicted)
    return laststage.Option(block, label, supply, values, netlist=f"* {label}")


class Bench:
    """Bench figures by write design's netlist, the same at every corner unless given per corner."""

    def __init__(self, by_design):
        self.by_design = by_design
        self.calls = []

    def __call__(self, netlists, label, corners):
        self.calls.append((netlists["write_amp"], tuple(corners)))
        figures = self.by_design[netlists["write_amp"]]
        return {corner: dict(figures.get(corner, figures.get("all"))) for corner in corners}, 1.0


def quiet(*_):
    pass


# ------------------------------------------------------------------------------
# choice
# ------------------------------------------------------------------------------
def test_first_design_just_past_and_second_just_within_takes_the_second():
    writes = [option("write_amp", "cheap", 100.0, write_part=0.20),
              option("write_amp", "dear", 120.0, write_part=0.10)]
    rets = [option("ret_buf", "follower", 100.0)]
    bench = Bench({"* cheap": {"all": met(write_settle=0.2501)}, "* dear": {"all": met(write_settle=0.2499)}})
    pair, record = laststage.choose(laststage.Stage(dict(BOUNDS)), writes, rets, bench, CORNERS, log=quiet)
    assert pair == (writes[1], rets[0])
    assert record["chosen"] == "design2"
    assert record["designs"][0]["missed"] == ["write_settle"]
    assert record["designs"][0]["simulated"].keys() == {"ss"}
    assert record["designs"][1]["missed"] == []

    # the miss rescales the model's target by 0.2501 / 0.20
    assert record["designs"][0]["model_targets"]["write_settle"] == pytest.approx(0.25 * 0.20 / 0.2501)
    assert bench.calls == [("* cheap", ("ss",)), ("* dear", ("ss",)), ("* dear", ("tt", "ff"))]


def test_first_design_just_within_and_second_just_past_takes_the_first():
    writes = [option("write_amp", "cheap", 100.0, write_part=0.20),
              option("write_amp", "dear", 120.0, write_part=0.10)]
    rets = [option("ret_buf", "follower", 100.0)]
    bench = Bench({"* cheap": {"all": met(write_settle=0.2499)}, "* dear": {"all": met(write_settle=0.2501)}})
    pair, record = laststage.choose(laststage.Stage(dict(BOUNDS)), writes, rets, bench, CORNERS, log=quiet)
    assert pair == (writes[0], rets[0])
    assert [run["design"] for run in record["designs"]] == ["design1"]


def test_a_miss_at_a_later_corner_drops_the_design():
    writes = [option("write_amp", "cheap", 100.0, write_amp_pm=70.0),
              option("write_amp", "dear", 120.0, write_amp_pm=80.0)]
    rets = [option("ret_buf", "follower", 100.0)]
    bench = Bench({"* cheap": {"ss": met(), "tt": met(), "ff": met(write_amp_pm=59.9)},
                   "* dear": {"all": met(write_amp_pm=65.0)}})
    pair, record = laststage.choose(laststage.Stage(dict(BOUNDS)), writes, rets, bench, CORNERS, log=quiet)
    assert pair[0] is writes[1]
    first = record["designs"][0]
    assert first["missed"] == ["write_amp_pm"]
    assert first["ratios"]["write_amp_pm"] == pytest.approx(59.9 / 70.0)
    assert first["model_targets"]["write_amp_pm"] == pytest.approx(60.0 * 70.0 / 59.9)


def test_a_rescaled_target_skips_the_designs_that_sit_on_the_old_one():
    writes = [option("write_amp", "first", 100.0, write_part=0.20),
              option("write_amp", "same", 101.0, write_part=0.19),
              option("write_amp", "better", 130.0, write_part=0.05)]
    rets = [option("ret_buf", "follower", 100.0)]
    bench = Bench({"* first": {"all": met(write_settle=0.4)}, "* same": {"all": met()},
                   "* better": {"all": met()}})
    pair, record = laststage.choose(laststage.Stage(dict(BOUNDS)), writes, rets, bench, CORNERS, log=quiet)
    assert pair[0] is writes[2]
    assert [call[0] for call in bench.calls] == ["* first", "* better", "* better"]


def test_the_count_of_simulated_designs_is_limited():
    writes = [option("write_amp", f"w{index}", 100.0 + index, write_part=0.2) for index in range(12)]
    rets = [option("ret_buf", "follower", 100.0, vret=1.0)]
    bench = Bench({f"* w{index}": {"all": met(vret=5.5)} for index in range(12)})
    stage = laststage.Stage(dict(BOUNDS))
    stage.rescale = lambda figure, predicted, simulated: 1.0
    pair, record = laststage.choose(stage, writes, rets, bench, CORNERS, most=3, log=quiet)
    assert pair is None
    assert len(record["designs"]) == 3
    assert record["why"] == "the limit of designs was reached"


def test_an_unusable_option_is_passed_over_without_a_run():
    writes = [option("write_amp", "broken", 90.0), option("write_amp", "good", 100.0)]
    writes[0].usable = lambda: "margin rule with the lookups"
    rets = [option("ret_buf", "follower", 100.0)]
    bench = Bench({"* good": {"all": met()}})
    pair, record = laststage.choose(laststage.Stage(dict(BOUNDS)), writes, rets, bench, CORNERS, log=quiet)
    assert pair[0] is writes[1]
    assert record["refused_options"] == {"broken": "margin rule with the lookups"}


@pytest.mark.parametrize("figure, value, missed", [
    ("write_settle", 0.2501, True), ("write_settle", 0.2499, False),
    ("write_amp_pm", 59.99, True), ("write_amp_pm", 60.01, False),
    ("vret", 5.001, True), ("write_supply", 430.1, True), ("ret_buf_open_pm", 44.9, True),
])
def test_misses_just_past_and_just_within(figure, value, missed):
    found = laststage.Stage(dict(BOUNDS)).misses(met(**{figure: value}))
    assert (figure in found) is missed


def test_a_missing_or_infinite_figure_is_refused():
    stage = laststage.Stage(dict(BOUNDS))
    figures = met()
    del figures["vret"]
    with pytest.raises(laststage.StageError, match="vret"):
        stage.misses(figures)
    with pytest.raises(laststage.StageError, match="not finite"):
        stage.misses(met(write_settle=math.nan))


@pytest.mark.parametrize("reverse", [False, True])
def test_worst_over_corners_in_both_orders(reverse):
    found = {"ss": met(write_settle=0.3, write_amp_pm=61.0), "tt": met(write_settle=0.1, write_amp_pm=75.0)}
    if reverse:
        found = dict(reversed(found.items()))
    assert laststage.worst(found, "write_settle") == 0.3
    assert laststage.worst(found, "write_amp_pm") == 61.0


# ------------------------------------------------------------------------------
# figures of the benches
# ------------------------------------------------------------------------------
WRITE_LOG = """settle_error_mv = 0.12
settle_error_mv = 0.08
settle_up_mv = 0.12
settle_down_mv = 0.08
vret_mv = 1.5
vret_mv = 2.5
vret_up_mv = 1.5
vret_down_mv = 2.5
supply_ua = 251.0
"""


def test_write_figures_take_the_worse_direction():
    assert laststage.write_figures(WRITE_LOG, "case") == {"write_settle": 0.12, "vret": 2.5, "write_supply": 251.0}


@pytest.mark.parametrize("log, message", [
    (WRITE_LOG.replace("settle_down_mv = 0.08\n", ""), "no line 'settle_down_mv"),
    (WRITE_LOG.replace("vret_up_mv = 1.5", "vret_up_mv = abc"), "not a number"),
    (WRITE_LOG.replace("supply_ua = 251.0", "supply_ua = nan"), "not finite"),
    (WRITE_LOG + "settle_up_mv = 0.01\n", "printed 2 times"),
    (WRITE_LOG + "Error: no such vector cs1\n", "no such vector"),
    (WRITE_LOG.replace("supply_ua = 251.0", "supply_ua = -251.0"), "negative"),
])
def test_write_figures_refuse_a_missing_garbled_or_doubled_figure(log, message):
    with pytest.raises(laststage.StageError, match=message):
        laststage.write_figures(log, "case")


def test_loop_figures_need_every_loop_file(tmp_path):
    with pytest.raises(laststage.StageError, match="missing"):
        laststage.loop_figures("", tmp_path, "case")


def test_corner_deck_replaces_the_models_and_includes():
    text = "\n".join(["title", ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ",
                      ".include ../sca_cell.spice", ".include ../write_amp.spice", ".include ../ret_buf.spice",
                      ".temp 27", ".end"])
    deck = laststage.corner_deck(text, [".lib /kit/mos.lib mos_ss", ".lib /kit/cap.lib cap_wcs"], 85, "write.sp")
    lines = deck.splitlines()
    assert lines[0] == "title"
    assert ".lib /kit/mos.lib mos_ss" in lines and ".lib /kit/cap.lib cap_wcs" in lines
    assert ".temp 85" in lines and ".temp 27" not in lines
    assert ".include write_amp.spice" in lines and ".include ../write_amp.spice" not in lines


def test_corner_deck_without_a_model_line_fails():
    with pytest.raises(laststage.StageError, match="cornerCAP"):
        laststage.corner_deck("title\n.lib cornerMOSlv.lib mos_tt\n.end\n", ["a", "b"], 27, "write.sp")


# ------------------------------------------------------------------------------
# misses that stop the tool
# ------------------------------------------------------------------------------
def refused(reason, **figures):
    design = SimpleNamespace(topology=SimpleNamespace(name="C"))
    return SimpleNamespace(refused_by=reason, figures=dict(supply_ua=120.0, **figures), design=design)


SPEC = SimpleNamespace(variant="cs0p5")


def test_a_block_without_a_feasible_design_stops_the_tool():
    with pytest.raises(writepath.MissError, match="cs0p5: ret_buf: no feasible design.*settling"):
        writepath._options("ret_buf", [refused("settling", settle_mv=0.126)], {}, (0.3,), 0.3, SPEC, None,
                           frozenset(), quiet)


def test_a_listed_block_without_a_feasible_design_goes_on():
    options = writepath._options("ret_buf", [refused("settling", settle_mv=0.126)], {}, (0.3,), 0.3, SPEC, None,
                                 frozenset({"ret_buf_settling"}), quiet)
    assert [option.label for option in options] == ["ret_buf C1"]


def test_an_unlisted_miss_of_the_last_stage_stops_the_tool():
    record = {"designs": [{"design": "design1", "write_amp": "w", "ret_buf": "r", "missed": ["write_settle"],
                           "excess": {"write_settle": 0.2}, "simulated": {"ss": met(write_settle=0.3)}}],
              "bounds": dict(BOUNDS), "why": "no untried design meets the model's targets"}
    with pytest.raises(writepath.MissError, match=r"cs0p5.*write_amp and ret_buf: write_settle 0.3 mV"):
        writepath._listed_best(SPEC, record, [], [], frozenset())
    writes, rets = [SimpleNamespace(label="w")], [SimpleNamespace(label="r")]
    assert writepath._listed_best(SPEC, record, writes, rets, frozenset({"write_settle"})) == (writes[0], rets[0])
    assert record["taken_as_listed"] == "design1"


# ------------------------------------------------------------------------------
# parts of the settling error
# ------------------------------------------------------------------------------
PARTS = {"write_part": 0.25, "return_part": 0.125}


def split_by(values):
    """split() that gives the write amplifier's error of each design with an ideal return bus."""
    calls = []

    def split(netlists, label, corner):
        calls.append((netlists["write_amp"], netlists["ret_buf"], corner))
        return values[netlists["ret_buf"]], 1.0
    split.calls = calls
    return split


def test_a_miss_of_the_return_part_rescales_the_follower_alone():
    writes = [option("write_amp", "amp", 100.0, write_part=0.10)]
    rets = [option("ret_buf", "weak", 100.0, return_part=0.10), option("ret_buf", "strong", 150.0, return_part=0.02)]
    bench = RetBench({"* weak": {"ss": met(), "tt": met(write_settle=0.30), "ff": met()}, "* strong": {"all": met()}})
    split = split_by({"* weak": 0.05, "* strong": 0.05})
    stage = laststage.Stage(dict(BOUNDS), dict(PARTS))
    pair, record = laststage.choose(stage, writes, rets, bench, CORNERS, log=quiet, split=split)
    assert pair == (writes[0], rets[1])
    first = record["designs"][0]
    assert first["parts"] == {"corner": "tt", "write_part": 0.05, "return_part": pytest.approx(0.25)}

    # 0.25 mV simulated against 0.10 mV predicted: the follower's target falls to 0.125 / 2.5
    assert first["model_targets"]["return_part"] == pytest.approx(0.05)
    assert "write_part" not in first["model_targets"]
    assert split.calls == [("* amp", "* weak", "tt")]


def test_the_follower_is_searched_again_when_no_option_meets_its_part():
    writes = [option("write_amp", "amp", 100.0, write_part=0.10)]
    rets = [option("ret_buf", "weak", 100.0, return_part=0.10)]
    bench = RetBench({"* weak": {"all": met(write_settle=0.30)}, "* found": {"all": met()}})
    asked = []

    def more(write, target):
        asked.append((write.label, target))
        return [option("ret_buf", "found", 160.0, return_part=0.01)]
    stage = laststage.Stage(dict(BOUNDS), dict(PARTS))
    pair, record = laststage.choose(stage, writes, rets, bench, CORNERS, log=quiet,
                                    split=split_by({"* weak": 0.05}), more=more)
    assert pair[1].label == "found"
    assert asked == [("amp", pytest.approx(0.05))]
    assert record["searches"][0]["options"] == ["found"]


def test_searches_of_the_follower_are_limited_by_count():
    writes = [option("write_amp", "amp", 100.0, write_part=0.10)]
    rets = [option("ret_buf", "weak", 100.0, return_part=0.10)]
    figures = {"* weak": {"all": met(write_settle=0.30)}}
    for index in range(5):
        figures[f"* again{index}"] = {"all": met(write_settle=0.30)}
    bench = RetBench(figures)
    counter = iter(range(5))

    def more(write, target):
        return [option("ret_buf", f"again{next(counter)}", 160.0, return_part=target / 2)]
    pair, record = laststage.choose(laststage.Stage(dict(BOUNDS), dict(PARTS)), writes, rets, bench, CORNERS,
                                    log=quiet, split=split_by({f"* {name}": 0.05 for name in
                                                               ["weak", *(f"again{i}" for i in range(5))]}),
                                    more=more)
    assert pair is None
    assert len(record["searches"]) == laststage.MOST_SEARCHES
    assert record["why"] == "no untried design meets the model's targets"


class RetBench(Bench):
    """Bench figures by the follower's netlist."""

    def __call__(self, netlists, label, corners):
        self.calls.append((netlists["ret_buf"], tuple(corners)))
        figures = self.by_design[netlists["ret_buf"]]
        return {corner: dict(figures.get(corner, figures.get("all"))) for corner in corners}, 1.0


BENCH_LINES = ["title", "xwrite  vin   wb  wb      ib_write  vddwp 0 write_amp",
               "xreturn vrefw rep rep ret ib_return vddwp 0 ret_buf", ".end"]


def test_ideal_return_replaces_the_follower():
    deck = laststage.ideal_return("\n".join(BENCH_LINES), "write.sp").splitlines()
    assert "ereturn_ideal ret 0 vrefw 0 1" in deck
    assert "rreturn_ideal ib_return 0 10k" in deck
    assert not any(line.endswith("ret_buf") for line in deck)
    assert BENCH_LINES[1] in deck


@pytest.mark.parametrize("lines", [BENCH_LINES[:2] + BENCH_LINES[3:], BENCH_LINES[:3] + BENCH_LINES[2:]])
def test_ideal_return_needs_exactly_one_follower(lines):
    with pytest.raises(laststage.StageError, match="instances of ret_buf"):
        laststage.ideal_return("\n".join(lines), "write.sp")


# ------------------------------------------------------------------------------
# runs of the simulator
# ------------------------------------------------------------------------------
BENCH_TEXT = "\n".join(["write bench", ".lib cornerMOSlv.lib mos_tt", ".lib cornerCAP.lib cap_typ",
                        ".include ../sca_cell.spice", ".include ../write_amp.spice", ".include ../ret_buf.spice",
                        *BENCH_LINES[1:3], ".end"])


@pytest.mark.parametrize("split", [False, True])
def test_simulator_writes_the_bench_of_its_run_beside_every_netlist(tmp_path, monkeypatch, kit, split):
    spec = SimpleNamespace(corners=[SimpleNamespace(name="ss", process="ss", temp_c=85.0, cap="wcs")])
    run = laststage.Simulator(spec, kit, {"write": BENCH_TEXT}, tmp_path, fixed={"sca_cell": "* cell"})
    monkeypatch.setattr(laststage.decks, "ngspice", lambda deck, folder, environment, timeout: (0, WRITE_LOG))
    netlists = {"write_amp": "* amp", "ret_buf": "* follower"}
    if split:
        assert run.split(netlists, "design1", "ss")[0] == 0.12
        folder = tmp_path / "design1" / "ideal" / "ss" / "write"
    else:
        assert run._one(netlists, "design1", "ss", "write")[1]["write_settle"] == 0.12
        folder = tmp_path / "design1" / "ss" / "write"
    deck = (folder / "write.sp").read_text().splitlines()
    assert deck[0] == "write bench"
    assert ".temp 85" in deck and ".include write_amp.spice" in deck
    assert ("ereturn_ideal ret 0 vrefw 0 1" in deck) is split
    assert {path.name: path.read_text() for path in folder.glob("*.spice")} == {
        "sca_cell.spice": "* cell", "write_amp.spice": "* amp", "ret_buf.spice": "* follower"}
