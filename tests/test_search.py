# ------------------------------------------------------------------------------
# test_search.py: candidate search of the write amplifier
# ------------------------------------------------------------------------------
import dataclasses
import json
from pathlib import Path

import pytest

from llascasizer import search
from llascasizer import spec as specmod
from llascasizer import tables
from llascasizer import topology as topologies
from llascasizer import writepath
from llascasizer.dcop import OperatingPointError
from llascasizer.search import SearchError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
C = topologies.CANDIDATE_C

# design the search found for candidate C at cs1p0
FOUND = {
    "current:leg":    2.5,   "current:tail":   40.0,
    "current:copy":   5.0,   "current:quiescent": 90.0,
    "cc_pf":          0.27,  "lead_w_um":      0.6,
    "gm_id:mirror_n": 21.0,  "l_um:mirror_n":  0.38,
    "gm_id:mirror_p": 18.0,  "l_um:mirror_p":  0.18,
    "gm_id:pair":     15.0,  "l_um:pair":      0.38,
    "gm_id:load_n":   24.0,  "l_um:load_n":    0.38,
    "gm_id:top_p":    6.0,   "l_um:top_p":     0.13,
    "gm_id:out_n":    24.0,  "l_um:out_n":     0.38,
    "l_um:lead":      0.18,
}

# option lists of a search that ends in seconds
SMALL = {
    "CURRENTS_UA": {"leg": (2.5,), "tail": (30.0, 40.0), "casc": (12.0,), "copy": (5.0,),
                    "quiescent": (60.0, 90.0)},
    "CC_PF":       (0.27,),
    "GM_ID":       (6.0, 21.0),
    "LENGTHS_UM":  (0.38, 0.55),
    "LEAD_W_UM":   (0.6,),
    "STARTS":      ({"gm_id": 21.0, "l_um": 0.38},),
    "JUMPS":       3,
    "PASSES":      1,
}


@pytest.fixture(scope="module")
def problem(kit):
    spec = specmod.load(ROOT / "specs" / "cs1p0.toml")
    figures = json.loads((ROOT / "build" / "cs1p0" / "sizes.json").read_text())["predicted"]
    corners = {name: tables.load(name, TABLES, kit) for name in ("tt", "ss", "ff", "ss_cold")}
    return writepath.problem(spec, figures, corners)


@pytest.fixture(scope="module")
def found(problem):
    return search.Search(problem).evaluate(C, search.Search.params(C, FOUND))


# ------------------------------------------------------------------------------
# choice and ranking of candidates
# ------------------------------------------------------------------------------
PARAMS = search.Params((("tail", 40.0),), 0.27, (("pair", 21.0, 0.26),))


def feasible(supply_ua):
    return search.Outcome(PARAMS, len(search.REFUSALS), supply_ua / 250.0, None, object(),
                          {"supply_ua": supply_ua})


def refused(score, supply_ua=90.0, design=True):
    return search.Outcome(PARAMS, 4, score, "current budget", object() if design else None,
                          {"supply_ua": supply_ua})


@pytest.mark.parametrize("names", [("A", "C"), ("C", "A")])
def test_choose_least_supply_in_either_order(names):
    supplies = {"A": 180.0, "C": 175.0}
    assert search.choose({name: feasible(supplies[name]) for name in names}) == "C"


def test_choose_skips_refused_of_lower_current():
    outcomes = {"A": feasible(180.0), "B": refused(1.2, supply_ua=90.0), "C": None}
    assert search.choose(outcomes) == "A"


def test_choose_none_without_feasible():
    assert search.choose({"A": refused(1.2), "B": None, "C": refused(1.5)}) is None
    assert search.choose({}) is None


@pytest.mark.parametrize("reverse", [False, True])
def test_ranking_by_supply_then_best_refused(reverse):
    best = refused(1.2)
    outcomes = [feasible(180.0), refused(1.5), best, refused(1.1, design=False), feasible(175.0)]
    if reverse:
        outcomes.reverse()
    ranked = search.ranking(outcomes)

    assert [outcome.figures["supply_ua"] for outcome in ranked[:2]] == [175.0, 180.0]
    assert ranked[2] is best
    assert len(ranked) == 3


# ------------------------------------------------------------------------------
# margin rule by role
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def design(problem):
    return search.build(C, search.Search.params(C, FOUND), problem.tables["tt"], problem.max_finger_um)


def fake_ops(design, problem, edits=(), reverse=False):
    """Every device 200 mV in saturation, apart from (corner, level, device, margin) edits."""
    keys = [(corner, level) for corner in search.CORNERS for level in (problem.low, problem.high)]
    if reverse:
        keys.reverse()
    ops = {key: {"devices": {name: {"margin": 0.2} for name in design.devices}} for key in keys}
    for corner, level, name, margin in edits:
        ops[(corner, level)]["devices"][name]["margin"] = margin
    return ops


def test_lead_is_exempt(design, problem):
    edits = [(corner, level, "MC", -0.1) for corner in search.CORNERS for level in (problem.low, problem.high)]
    worst, short = search.least_margin(C, design, fake_ops(design, problem, edits), problem.low)
    assert short == 0.0
    assert worst[1] != "MC"


def test_one_millivolt_short_is_named(design, problem):
    ops = fake_ops(design, problem, [("ss", problem.high, "M3B", 0.049)])
    worst, short = search.least_margin(C, design, ops, problem.low)
    assert worst == (pytest.approx(0.049), "M3B", "ss", problem.high)
    assert short == pytest.approx(0.001, abs=1e-12)


def test_rule_itself_passes(design, problem):
    ops = fake_ops(design, problem, [("ss", problem.high, "M3B", search.MARGIN_V)])
    worst, short = search.least_margin(C, design, ops, problem.low)
    assert short == 0.0
    assert worst[0] == pytest.approx(search.MARGIN_V)


def test_typical_corner_is_not_judged(design, problem):
    ops = fake_ops(design, problem, [("tt", problem.high, "M3B", -0.1)])
    worst, short = search.least_margin(C, design, ops, problem.low)
    assert short == 0.0
    assert worst[2] in search.MARGIN_CORNERS


def test_output_nmos_exempt_at_bottom_only(design, problem):
    ops = fake_ops(design, problem, [("ss", problem.low, "MON", -0.2)])
    worst, short = search.least_margin(C, design, ops, problem.low)
    assert short == 0.0
    assert worst[1] != "MON"

    ops = fake_ops(design, problem, [("ss", problem.high, "MON", 0.0)])
    worst, short = search.least_margin(C, design, ops, problem.low)
    assert worst[:2] == (0.0, "MON")
    assert short == pytest.approx(search.MARGIN_V)


@pytest.mark.parametrize("reverse", [False, True])
def test_lesser_margin_in_either_order(design, problem, reverse):
    names = list(design.devices)
    if reverse:
        names.reverse()
    reordered = dataclasses.replace(design, devices={name: design.devices[name] for name in names})
    edits = [("ss_cold", problem.high, "M3B", 0.030), ("ff", problem.high, "M5", 0.040)]
    worst, short = search.least_margin(C, reordered, fake_ops(design, problem, edits, reverse), problem.low)
    assert worst[:3] == (pytest.approx(0.030), "M3B", "ss_cold")
    assert short == pytest.approx(0.030)


# ------------------------------------------------------------------------------
# budgets of a real design
# ------------------------------------------------------------------------------
def test_found_design_is_feasible(found):
    assert found.refused_by is None
    assert "supply_ua" in found.figures


def test_least_margin_names_its_device(problem, found):
    ops = search.Search(problem).operating_points(found.design)
    worst, _ = search.least_margin(C, found.design, ops, problem.low)
    assert worst[1] in found.design.devices
    assert found.figures["least_margin"] == {"margin_mv": pytest.approx(worst[0] * 1e3, rel=1e-6),
                                             "device": worst[1], "corner": worst[2], "level_v": worst[3]}


@pytest.mark.parametrize("reason, budget", [
    ("current budget", lambda figures: {"supply_a": (figures["supply_ua"] - 1.0) * 1e-6}),
    ("finger budget",  lambda figures: {"max_fingers": figures["fingers"] - 1}),
])
def test_design_over_budget_is_refused(problem, found, reason, budget):
    tight = dataclasses.replace(problem, **budget(found.figures))
    outcome = search.Search(tight).evaluate(C, found.params)
    assert outcome.refused_by == reason
    assert outcome.score > 1.0


# Each budget is set from a fresh search, because warm starts move the
# supply current by parts in 1e10 and would cross a budget set exactly.
@pytest.mark.parametrize("budget", [
    lambda figures: {"supply_a": figures["supply_ua"] * 1e-6},
    lambda figures: {"max_fingers": figures["fingers"]},
], ids=["current budget", "finger budget"])
def test_design_at_budget_passes(problem, found, budget):
    exact = dataclasses.replace(problem, **budget(found.figures))
    outcome = search.Search(exact).evaluate(C, found.params)
    assert outcome.refused_by is None
    assert outcome.score <= 1.0


# ------------------------------------------------------------------------------
# refused designs in order of how far they got
# ------------------------------------------------------------------------------
def without_operating_point(problem):
    def fail(self, design):
        raise OperatingPointError("no convergence")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(search.Search, "operating_points", fail)
        return search.Search(problem).evaluate(C, search.Search.params(C, FOUND))


def over_budget(problem, found, over, loop_gain=True):
    """The found design against a current budget it exceeds by a share, with or without a loop gain."""
    tight = dataclasses.replace(problem, supply_a=found.figures["supply_ua"] * 1e-6 / (1 + over))
    with pytest.MonkeyPatch.context() as patch:
        if not loop_gain:
            def broken(design, op, load):
                raise search.loopgain.LoopGainError("no crossover")
            patch.setattr(search, "loop_margin", broken)
        return search.Search(tight).evaluate(C, found.params)


# A design whose operating point is solved carries its figures, so it ranks
# ahead of one without, even 20 times over its current budget and with no
# loop gain.
@pytest.mark.parametrize("over", [1.0, 9.0, 19.0])
@pytest.mark.parametrize("loop_gain", [True, False])
@pytest.mark.parametrize("reverse", [False, True])
def test_design_with_an_operating_point_ranks_ahead(problem, found, over, loop_gain, reverse):
    unsolved = without_operating_point(problem)
    solved = over_budget(problem, found, over, loop_gain)

    assert unsolved.refused_by == "operating point"
    assert solved.refused_by == "current budget"
    assert "supply_ua" in solved.figures and ("pm_deg" in solved.figures) == loop_gain
    assert solved.score < unsolved.score
    outcomes = [unsolved, solved, found][::-1] if reverse else [unsolved, solved, found]
    assert search.ranking(outcomes)[-1] is solved
    assert search.ranking([outcome for outcome in outcomes if outcome is not found]) == [solved]


def test_unsized_design_ranks_behind_one_without_an_operating_point(problem):
    unsized = search.Search(problem).evaluate(C, search.Search.params(C, dict(FOUND, **{"gm_id:pair": 60.0})))
    assert unsized.refused_by == "sizing"
    assert unsized.score > without_operating_point(problem).score


# ------------------------------------------------------------------------------
# a candidate without a feasible design
# ------------------------------------------------------------------------------
# at 1 uA every design is refused by the current budget or an earlier reason
EARLY = search.REFUSALS[:search.REFUSALS.index("current budget") + 1]


@pytest.fixture(scope="module")
def small_runs(problem):
    """Two runs of a small search of candidate C against a 1 uA budget."""
    starved = dataclasses.replace(problem, supply_a=1e-6)
    with pytest.MonkeyPatch.context() as patch:
        for name, value in SMALL.items():
            patch.setattr(search, name, value)
        return [search.run(starved, ["C"]) for _ in range(2)]


def test_starved_candidate_is_reported(small_runs):
    record, outcomes, ranked = small_runs[0]
    entry = record["candidates"]["C"]

    assert record["chosen"] is None
    assert entry["feasible"] == 0
    assert entry["best"] is not None and entry["best"]["refused_by"] is not None
    assert sum(entry["refused"].values()) == entry["evaluated"] > 1
    assert sum(entry["refused"][reason] for reason in EARLY) > 0
    assert entry["best"]["refused_by"] in EARLY

    # nothing is feasible, so the ranking holds the fallback alone
    assert len(ranked) == 1
    assert ranked[0].score <= outcomes["C"].score


# A design whose loop gain cannot be computed at 1 uA has missed the current budget first.
def test_starved_designs_refused_by_first_miss(small_runs):
    refused = small_runs[0][0]["candidates"]["C"]["refused"]
    assert {reason: count for reason, count in refused.items() if reason not in EARLY and count} == {}


def test_search_is_repeatable(small_runs):
    def stripped(record):
        record = json.loads(json.dumps(record))
        record.pop("seconds")
        for entry in record["candidates"].values():
            entry.pop("seconds")
        return record
    first, second = (stripped(record) for record, _, _ in small_runs)
    assert first == second


# ------------------------------------------------------------------------------
# garbled inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("role", ["pair", "lead"])
def test_length_off_grid_fails(problem, role):
    params = search.Search.params(C, dict(FOUND, **{f"l_um:{role}": 0.37}))
    with pytest.raises((SearchError, OperatingPointError), match="0.37 um is not on the table's grid"):
        search.build(C, params, problem.tables["tt"], problem.max_finger_um)


def test_unknown_role_fails():
    with pytest.raises(SearchError, match="no role cascode_n"):
        PARAMS.role("cascode_n")
