# ------------------------------------------------------------------------------
# test_search.py: candidate search of the write amplifier
# ------------------------------------------------------------------------------
import dataclasses
import json
from pathlib import Path

import numpy as np
import pytest

from llascasizer import dcop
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


@pytest.mark.parametrize("reverse", [False, True])
def test_ranking_without_a_feasible_design_offers_the_least_shortfalls_first(reverse):
    scores = (1.7, 1.2, 1.5, 1.3)
    outcomes = [refused(score) for score in scores] + [refused(1.1, design=False)]
    if reverse:
        outcomes.reverse()
    assert [outcome.score for outcome in search.ranking(outcomes, fallbacks=3)] == [1.2, 1.3, 1.5]
    assert [outcome.score for outcome in search.ranking(outcomes)] == [1.2]

    # with a feasible design, one refused outcome follows it, however many are asked
    ranked = search.ranking(outcomes + [feasible(150.0)], fallbacks=3)
    assert [outcome.score for outcome in ranked[1:]] == [1.2]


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


def heaviest_supply_a(problem, params):
    """The design's supply current at its worst corner and level, in A as the search compares it."""
    judge = search.Search(problem)
    ops = judge.operating_points(search.build(C, params, problem.tables["tt"], problem.max_finger_um))
    return max(dcop.supply_current(C, op) for op in ops.values())


# Each budget is set from a fresh search, whose operating points start from
# the same guesses. The current is taken in A, because supply_ua * 1e-6
# can land one part in 1e16 above it.
@pytest.mark.parametrize("budget", [
    lambda problem, found: {"supply_a": heaviest_supply_a(problem, found.params)},
    lambda problem, found: {"max_fingers": found.figures["fingers"]},
], ids=["current budget", "finger budget"])
def test_design_at_budget_passes(problem, found, budget):
    exact = dataclasses.replace(problem, **budget(problem, found))
    outcome = search.Search(exact).evaluate(C, found.params)
    assert outcome.refused_by is None
    assert outcome.score <= 1.0


# ------------------------------------------------------------------------------
# refused designs in order of how far they got
# ------------------------------------------------------------------------------
def without_operating_point(problem):
    def fail(self, design, *_):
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


# ------------------------------------------------------------------------------
# the settling screen
# ------------------------------------------------------------------------------
def screen_by_steps(design, op, cell, mim, level, change, slew_v_per_s, tau_s, blank_s):
    """The screen's cell error one step of the sampled response after another."""
    import scipy.linalg
    levels, ohms = cell["s1_curve"]
    ron1 = float(np.interp(level, levels, ohms))
    free = search.cell_network(design, op, cell, mim, ron1, False)
    joined = search.cell_network(design, op, cell, mim, ron1, True)
    inverse = np.linalg.inv(joined.c)
    old = -change * np.linalg.solve(joined.g, joined.b0)
    state = old + inverse @ joined.b1 * change
    start = max(0.0, abs(change) / slew_v_per_s - tau_s) - blank_s
    offset = max(start, 0.0)
    if start < 0:
        state = scipy.linalg.expm(-inverse @ free.g * (-start)) @ state
    step = scipy.linalg.expm(-inverse @ joined.g * search.SAMPLE_NS * 1e-9)
    sig, ref = joined.index["SIG"], joined.index["REF"]
    times = np.arange(int(round(search.END_NS / search.SAMPLE_NS)) + 1) * search.SAMPLE_NS * 1e-9
    errors = []
    for moment in times:
        if moment < offset:
            errors.append(old[sig] - old[ref])
            continue
        errors.append(state[sig] - state[ref])
        state = step @ state
    return np.array(errors)


@pytest.mark.parametrize("slew", [1e9, 4e7, 1e6], ids=["fast", "slewing", "past the end"])
def test_screen_against_one_step_after_another(problem, design, slew):
    ops = search.Search(problem).operating_points(design)
    cell = problem.cells["ss"]
    change = problem.low - problem.high
    found = search.screen_step(design, ops[("ss", problem.low)], cell, problem.loads["ss"].mim_scale, problem.low,
                               change, slew, 2e-9, problem.blank_s)
    errors = screen_by_steps(design, ops[("ss", problem.low)], cell, problem.loads["ss"].mim_scale, problem.low,
                             change, slew, 2e-9, problem.blank_s)
    times = np.arange(len(errors)) * search.SAMPLE_NS
    after = np.abs(errors[times >= search.TIMES_NS[-1] - 1e-6])
    assert found["envelope_v"] == pytest.approx(float(after.max()), rel=1e-9, abs=1e-15)
    for moment, value in found["error_v"].items():
        assert value == pytest.approx(float(np.interp(moment, times, errors)), rel=1e-9, abs=1e-15)


@pytest.mark.parametrize("count", [0, 1, 15, 16, 17, 241])
def test_propagated_states_equal_single_steps(count):
    generator = np.random.default_rng(count)
    step = np.eye(5) * 0.9 + generator.uniform(-0.02, 0.02, (5, 5))
    state = generator.uniform(-1, 1, 5)
    expected = [state]
    for _ in range(count - 1):
        expected.append(step @ expected[-1])
    found = search.propagate(step, state, count)
    assert found.shape == (count, 5)
    assert np.allclose(found, np.array(expected[:count]).reshape(count, 5), rtol=1e-12, atol=1e-15)


# ------------------------------------------------------------------------------
# moves of the descent and designs left early
# ------------------------------------------------------------------------------
class Scored(search.Search):
    """A descent over one variable x whose scores are given."""

    starts = ({},)
    passes = 1
    jumps = 0

    def __init__(self, scores):
        super().__init__(problem=None)
        self.scores = scores

    def variables(self, topology):
        return [("x", tuple(self.scores))]

    def start(self, topology, start):
        return {"x": 0}

    @staticmethod
    def params(topology, choice):
        return choice["x"]

    def evaluate(self, topology, params, bar=None):
        outcome = search.Outcome(params, len(search.REFUSALS), self.scores[params], None, object(),
                                 {"supply_ua": self.scores[params]})
        self.seen[(topology.name, params)] = outcome
        return outcome


TOPOLOGY = dataclasses.make_dataclass("Topology", ["name"])("T")


@pytest.mark.parametrize("rise, taken", [(0.99e-6, True), (1.01e-6, False), (-0.5e-6, True)])
def test_move_within_the_least_gain_of_the_level_is_taken(rise, taken):
    best, _, _ = Scored({0: 0.5, 1: 0.5 + rise}).descend(TOPOLOGY)
    assert best.params == (1 if taken else 0)


def test_level_moves_do_not_climb():
    best, _, _ = Scored({0: 0.5, 1: 0.5 + 0.9e-6, 2: 0.5 + 1.8e-6}).descend(TOPOLOGY)
    assert best.params == 1


def test_without_level_moves_only_a_gain_is_taken():
    scored = Scored({0: 0.5, 1: 0.5 - 0.99e-6, 2: 0.5 + 0.5e-6})
    scored.level_moves = False
    assert scored.descend(TOPOLOGY)[0].params == 0
    scored = Scored({0: 0.5, 1: 0.5 - 1.01e-6})
    scored.level_moves = False
    assert scored.descend(TOPOLOGY)[0].params == 1


@pytest.mark.parametrize("order", [1, -1])
def test_lower_of_two_moves_is_taken_in_either_order(order):
    scores = dict(zip((1, 2)[::order], (0.4, 0.3)))
    best, _, _ = Scored({0: 0.5, **scores}).descend(TOPOLOGY)
    assert best.score == 0.3


def test_design_refused_early_is_left_partial_and_judged_again(problem, found):
    tight = dataclasses.replace(problem, max_fingers=found.figures["fingers"] - 1)
    judge = search.Search(tight)
    partial = judge.evaluate(C, found.params, bar=0.5)
    assert partial.partial and partial.refused_by == "finger budget"
    assert "pm_deg" not in partial.figures
    assert judge.evaluate(C, found.params, bar=0.4) is partial
    whole = judge.evaluate(C, found.params, bar=10.0)
    assert not whole.partial and whole.refused_by == "finger budget" and "pm_deg" in whole.figures
    assert whole.score >= partial.score


def test_partial_design_is_no_fallback_of_the_ranking():
    lower = dataclasses.replace(refused(1.1), partial=True)
    ranked = search.ranking([lower, refused(1.3)])
    assert [outcome.score for outcome in ranked] == [1.3]


def test_search_left_early_finds_the_same_designs(problem):
    def record(prune):
        with pytest.MonkeyPatch.context() as patch:
            for name, value in SMALL.items():
                patch.setattr(search, name, value)
            patch.setattr(search.Search, "prune", prune)
            found, _, ranked = search.run(problem, ["C"])
        entry = found["candidates"]["C"]
        return ({key: entry[key] for key in ("evaluated", "feasible", "refused")}, entry["best"]["currents_ua"],
                entry["best"]["roles"], [outcome.params for outcome in ranked])
    assert record(True) == record(False)


def test_design_within_budgets_but_dearer_than_the_bar_is_postponed(problem, found):
    judge = search.Search(problem)
    postponed = judge.evaluate(C, found.params, bar=found.score - 0.01)
    assert postponed.partial and postponed.refused_by is None and "pm_deg" not in postponed.figures
    assert postponed.score == pytest.approx(found.score, rel=1e-9)
    assert not search.Search(problem).evaluate(C, found.params, bar=found.score + 0.01).partial


def test_design_is_not_postponed_while_the_bar_lies_past_the_budgets(problem, found):
    assert not search.Search(problem).evaluate(C, found.params, bar=1.01).partial


class Waiting(search.Search):
    """Outcomes of given supply currents, some judged and some postponed; judging reveals the verdict."""

    candidates = {"T": TOPOLOGY}

    def __init__(self, judged, waiting, refused=()):
        super().__init__(problem=None)
        self.verdicts = {supply: supply not in refused for supply in waiting}
        self.judged = []
        for supply in judged:
            self.seen[("T", supply)] = self.outcome(supply, False)
        for supply in waiting:
            self.seen[("T", supply)] = self.outcome(supply, True)

    @staticmethod
    def outcome(supply, partial, feasible=True):
        params = search.Params((), 0.1, ())
        params = dataclasses.replace(params, currents=(("tail", supply),))
        return search.Outcome(params, 7, supply / 250, None if feasible else "settling", object(),
                              {"supply_ua": supply}, partial=partial)

    def evaluate(self, topology, params, bar=None):
        supply = dict(params.currents)["tail"]
        self.judged.append(supply)
        self.seen[("T", supply)] = self.outcome(supply, False, self.verdicts[supply])
        return self.seen[("T", supply)]


@pytest.mark.parametrize("order", [1, -1])
def test_ranking_judges_the_postponed_designs_it_needs(order):
    waiting = Waiting([100.0, 140.0][::order], [90.0, 120.0, 150.0][::order], refused=[90.0])
    waiting.settle_ranking(count=2)
    assert waiting.judged == [90.0, 120.0]
    ranked = search.ranking(waiting.seen.values(), feasible_count=2)
    assert [outcome.figures["supply_ua"] for outcome in ranked] == [100.0, 120.0, 90.0]


def test_ranking_with_too_few_feasible_designs_judges_every_postponed_one():
    waiting = Waiting([100.0], [130.0, 110.0])
    waiting.settle_ranking(count=6)
    assert waiting.judged == [110.0, 130.0]
