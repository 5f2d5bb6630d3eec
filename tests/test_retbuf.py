# ------------------------------------------------------------------------------
# test_retbuf.py: sizing and search of the return-bus follower
# ------------------------------------------------------------------------------
import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from llascasizer import amplifier as amp
from llascasizer import dcop
from llascasizer import loopgain
from llascasizer import retbuf
from llascasizer import search
from llascasizer import spec as specmod
from llascasizer import tables
from llascasizer import topology as topologies
from llascasizer import writepath

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
S = topologies.FOLLOWER
PARTNERS = {partner: replica for replica, partner in topologies.REPLICAS.items()}


@pytest.fixture(scope="module")
def chosen(cases_dir):
    """sizes.json of cs1p0 as the search of the follower wrote it."""
    return json.loads((cases_dir / "sizes" / "cs1p0_searched.json").read_text())


@pytest.fixture(scope="module")
def params(chosen):
    best = chosen["blocks"]["ret_buf"]["search"]["candidates"]["S"]["best"]
    roles = tuple((role, entry["gm_id"], entry["l_um"]) for role, entry in best["roles"].items())
    return retbuf.Params(tuple(best["currents_ua"].items()), roles, best["ratio"], best["cg_pf"], best["cd_pf"],
                         best["cc_pf"])


@pytest.fixture(scope="module")
def corners(kit):
    return {name: tables.load(name, TABLES, kit) for name in ("tt", "ss", "ff", "ss_cold")}


@pytest.fixture(scope="module")
def problem(chosen, corners):
    """The follower's problem with the budgets and bus wiring the chosen design was searched for.

    The committed search ran before the wiring's resistance entered the
    model, so the problem takes the least resistance a bus may have.
    """
    spec = specmod.load(ROOT / "specs" / "cs1p0.toml")
    least = specmod.FIELDS["buses.write_ohm"][1]
    spec = dataclasses.replace(spec, values=dict(spec.values, **{"buses.write_ohm": least,
                                                                 "buses.return_ohm": least}))
    write = amp.design_from("write_amp", chosen["blocks"]["write_amp"])
    found = writepath.problem_ret(spec, chosen["predicted"], corners, write, ("tt", "ss", "ff"))
    targets = chosen["blocks"]["ret_buf"]["targets"]
    return dataclasses.replace(found, supply_a=targets["supply_ua"] * 1e-6, max_fingers=targets["max_fingers"],
                               max_finger_um=10.0, pm_deg=targets["pm_deg"], vret_v=targets["vret_mv"] * 1e-3,
                               settle_v=targets["settle_mv"] * 1e-3)


def screen(problem, share, calls=None):
    """Stand-in for the write path's screen: every step leaves share x the settling budget."""
    def step(*args, **kwargs):
        if calls is not None:
            calls.append(args)
        return {"share_v": share * problem.settle_v, "envelope_v": 0.1e-3, "lowest_v": 0.15}
    return step


def evaluate(problem, params):
    return retbuf.FollowerSearch(problem)._evaluate(S, params)


# ------------------------------------------------------------------------------
# device sizes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [3, 4, 6])
def test_replica_is_one_finger_of_its_partner(corners, params, ratio):
    design = retbuf.build(S, dataclasses.replace(params, ratio=ratio), corners["tt"], 10.0)
    for partner, replica in PARTNERS.items():
        big, small = design.devices[partner], design.devices[replica]
        assert big.fingers == ratio, partner
        assert small.fingers == 1, replica
        assert small.w_um == pytest.approx(big.w_um / big.fingers, abs=1e-9), replica
        assert small.l_um == big.l_um, replica
    assert design.currents["replica"] == pytest.approx(params.current("quiescent") / ratio)


def test_build_gives_the_devices_of_sizes_json(chosen, corners, params):
    design = retbuf.build(S, params, corners["tt"], 10.0)
    entry = chosen["blocks"]["ret_buf"]
    assert list(design.devices) == [row[0] for row in S.devices]
    for name, device in design.devices.items():
        assert dataclasses.asdict(device) == entry["devices"][name], name
    assert design.caps == pytest.approx({"cg": entry["caps_pf"]["cg"] * 1e-12, "cd": entry["caps_pf"]["cd"] * 1e-12})


def test_two_fingers_too_wide_refuse_the_design(corners, params):
    # 30 uA a finger of MF needs some 13 um at its gm/ID and L
    assert retbuf.build(S, dataclasses.replace(params, ratio=2), corners["tt"], 10.0) is None


def fixed_density(per_um):
    """Stand-in for the table's density: A/um by L, the same at every finger width."""
    def density(table, kind, l_um, gm_id, finger_um):
        return per_um.get(l_um, 2e-6)
    return density


# MF at L 0.8 um and MS at L 0.38 um each carry 60 uA in 4 fingers: 15 uA a finger
@pytest.mark.parametrize("per_um, finger_um", [({0.8: 2e-6, 0.38: 3e-6}, 7.5), ({0.8: 3e-6, 0.38: 2e-6}, 7.5)])
@pytest.mark.parametrize("widest, fits", [(7.5, True), (7.495, False), (7.45, False)])
def test_finger_past_the_widest_refuses_the_design(corners, params, monkeypatch, per_um, finger_um, widest, fits):
    monkeypatch.setattr(search, "density", fixed_density(per_um))
    design = retbuf.build(S, params, corners["tt"], widest)
    if not fits:
        assert design is None
        return
    fingers = {name: design.devices[name].w_um / design.devices[name].fingers for name in PARTNERS}
    assert max(fingers.values()) == pytest.approx(finger_um)
    for device in design.devices.values():
        assert device.w_um / device.fingers <= widest + 1e-9, device.name


def test_unreachable_gm_id_refuses_the_design(corners, params, monkeypatch):
    monkeypatch.setattr(search, "density", lambda table, kind, l_um, gm_id, finger_um:
                        None if l_um == 0.8 else 2e-6)
    assert retbuf.build(S, params, corners["tt"], 10.0) is None


def test_length_off_the_grid_fails(corners, params):
    roles = tuple((role, gm_id, 0.81 if role == "follower" else length) for role, gm_id, length in params.roles)
    with pytest.raises(retbuf.FollowerError, match="MF: L = 0.81 um is not on the table's grid"):
        retbuf.build(S, dataclasses.replace(params, roles=roles), corners["tt"], 10.0)


def test_role_missing_from_the_variables_fails(corners, params):
    roles = tuple(row for row in params.roles if row[0] != "follower")
    with pytest.raises(search.SearchError, match="no role follower"):
        retbuf.build(S, dataclasses.replace(params, roles=roles), corners["tt"], 10.0)


# ------------------------------------------------------------------------------
# refusals of the search
# ------------------------------------------------------------------------------
def test_chosen_design_is_feasible_with_its_figures(chosen, problem, params):
    outcome = evaluate(problem, params)
    figures = chosen["blocks"]["ret_buf"]["search"]["candidates"]["S"]["best"]["figures"]
    assert outcome.refused_by is None
    assert outcome.figures["fingers"] == figures["fingers"]
    for key in ("supply_ua", "pm_deg", "vret_mv"):
        assert outcome.figures[key] == pytest.approx(figures[key], rel=1e-3), key
    assert outcome.figures["settle_mv"] == pytest.approx(figures["settle_mv"], rel=0.05)


def margins_by_load(problem, least_at, least_deg):
    """Stand-in for the loop margin: 60 degrees, apart from least_deg at one (corner, case)."""
    places = {id(problem.loads[corner][case]): (corner, case)
              for corner in retbuf.STEP_CORNERS for case in ("closed", "open")}

    def loop_margin(design, op, load):
        pm_deg = least_deg if places[id(load)] == least_at else 60.0
        return loopgain.Margin(ugf_hz=50e6, pm_deg=pm_deg, dc_db=45.0)
    return loop_margin


# the least margin comes first or last of the corners and cases
@pytest.mark.parametrize("least_at", [("tt", "closed"), ("ff", "open")])
@pytest.mark.parametrize("least_deg, refused_by", [(44.0, "phase margin"), (46.0, None)])
def test_phase_margin_one_degree_short_is_refused(problem, params, monkeypatch, least_at, least_deg, refused_by):
    monkeypatch.setattr(search, "loop_margin", margins_by_load(problem, least_at, least_deg))
    monkeypatch.setattr(retbuf, "path_step", screen(problem, 0.5))
    outcome = evaluate(dataclasses.replace(problem, pm_deg=45.0), params)
    assert outcome.refused_by == refused_by
    assert outcome.figures["pm_deg"] == least_deg
    assert outcome.figures["pm_at"] == "/".join(least_at)
    if refused_by:
        assert outcome.score == pytest.approx(1.0 + 1.0 / 45.0)


def test_loop_without_a_crossover_is_refused(problem, params, monkeypatch):
    def broken(design, op, load):
        raise loopgain.LoopGainError("no crossover")
    monkeypatch.setattr(search, "loop_margin", broken)
    outcome = evaluate(problem, params)
    assert outcome.refused_by == "phase margin"
    assert outcome.score >= search.HARD["phase margin"]


@pytest.mark.parametrize("budget, refused_by", [(20, None), (19, "finger budget")])
def test_one_finger_over_the_budget_is_refused(problem, params, monkeypatch, budget, refused_by):
    monkeypatch.setattr(retbuf, "path_step", screen(problem, 0.5))
    outcome = evaluate(dataclasses.replace(problem, max_fingers=budget), params)
    assert outcome.figures["fingers"] == 20
    assert outcome.refused_by == refused_by


@pytest.mark.parametrize("least", ["MF", "MGP"])
def test_least_margin_names_its_device(problem, params, monkeypatch, least):
    monkeypatch.setattr(retbuf, "path_step", screen(problem, 0.5))
    follower = retbuf.FollowerSearch(problem)
    ops = follower.operating_points(retbuf.build(S, params, problem.tables["tt"], problem.max_finger_um))
    ops[("ff", problem.vret)]["devices"][least]["margin"] = 0.01
    monkeypatch.setattr(retbuf.FollowerSearch, "operating_points", lambda self, design: ops)
    outcome = follower._evaluate(S, params)

    assert outcome.refused_by == "margin rule"
    assert outcome.figures["least_margin"] == {"margin_mv": pytest.approx(10.0), "device": least, "corner": "ff"}


# ------------------------------------------------------------------------------
# designs the write path's screen does not run
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def supply_a(problem, params):
    """Supply current of the chosen design at its heaviest corner."""
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(retbuf, "path_step", screen(problem, 0.5))
        return evaluate(problem, params).figures["supply_ua"] * 1e-6


@pytest.mark.parametrize("over, screened", [(retbuf.NEAR - 0.001, True), (retbuf.NEAR + 0.001, False)])
def test_screen_runs_only_near_the_budgets(problem, params, supply_a, monkeypatch, over, screened):
    calls = []
    monkeypatch.setattr(retbuf, "path_step", screen(problem, 0.5, calls))
    outcome = evaluate(dataclasses.replace(problem, supply_a=supply_a / (1 + over)), params)
    assert outcome.refused_by == "current budget"
    assert bool(calls) == screened
    assert ("settle_mv" in outcome.figures) == screened
    settling = 0.0 if screened else retbuf.UNSCREENED
    assert outcome.score == pytest.approx(1.0 + over + settling)


@pytest.mark.parametrize("over", [retbuf.NEAR + 0.001, 1.0, 9.0])
@pytest.mark.parametrize("reverse", [False, True])
def test_design_over_a_budget_never_beats_a_slow_design_within_them(problem, params, supply_a, monkeypatch, over,
                                                                    reverse):
    def never(*args, **kwargs):
        pytest.fail("the screen ran on a design far over its budget")
    monkeypatch.setattr(retbuf, "path_step", never)
    far = evaluate(dataclasses.replace(problem, supply_a=supply_a / (1 + over)), params)

    # just under a tenfold miss of the settling budget
    monkeypatch.setattr(retbuf, "path_step", screen(problem, 9.99))
    slow = evaluate(problem, params)

    assert far.refused_by == "current budget" and slow.refused_by == "settling"
    assert slow.score == pytest.approx(1.0 + math.log10(9.99))
    assert far.score > slow.score
    outcomes = [far, slow][::-1] if reverse else [far, slow]
    assert search.ranking(outcomes)[-1] is slow


# ------------------------------------------------------------------------------
# the return bus's share of the cell error
# ------------------------------------------------------------------------------
TRACK = np.arange(0.0, 30.0 + 0.05, 0.1) * 1e-9


@pytest.fixture
def fixed_run(monkeypatch):
    """Stand-in for the write path's run: the cell error decays from 2 mV with 5 ns."""
    def run(*args):
        return TRACK.copy(), 2e-3 * np.exp(-TRACK / 5e-9), 0.2
    monkeypatch.setattr(retbuf, "_path_run", run)


def path_step(ideal):
    return retbuf.path_step(None, None, None, {"node": {"OUT": 0.3}}, None, None, 0.3, 0.05, 0.55, 2e-9, 1.2,
                            ideal=ideal)


def test_share_is_the_envelope_beyond_the_ideal_bus(fixed_run):
    found = path_step((TRACK.copy(), 0.5e-3 * np.exp(-TRACK / 5e-9)))
    end = math.exp(-23 / 5)
    assert found["envelope_v"] == pytest.approx(2e-3 * end, rel=1e-6)
    assert found["ideal_envelope_v"] == pytest.approx(0.5e-3 * end, rel=1e-6)
    assert found["share_v"] == pytest.approx(1.5e-3 * end, rel=1e-6)
    assert found["lowest_v"] == 0.2


@pytest.mark.parametrize("track", [
    TRACK[:-1],
    np.append(TRACK, TRACK[-1] + 0.1e-9),
    TRACK + 1e-12,
    np.where(np.arange(TRACK.size) == 100, np.nan, TRACK),
], ids=["one fewer", "one more", "shifted 1 ps", "nan"])
def test_ideal_run_of_other_time_points_fails(fixed_run, track):
    with pytest.raises(retbuf.FollowerError, match="other time points"):
        path_step((track, np.zeros(track.size)))


# ------------------------------------------------------------------------------
# spread of VRET from mismatch
# ------------------------------------------------------------------------------
def hand_point(gm_over_id=10.0, current=10e-6):
    """Every device at one current and gm/ID, with a first stage of gain 1e6."""
    entry = {"gm": gm_over_id * current, "current": current, "gds": gm_over_id * current * 5e-7}
    return {"devices": {name: dict(entry) for name in (row[0] for row in S.devices)}}


def hand_design(area_um2=4.0):
    design = amp.Design("ret_buf", {}, 0.0, topology=S)
    for name, kind, role, drain, gate, source, bulk, branch in S.devices:
        design.devices[name] = amp.Device(name, kind, role, drain, gate, source, bulk, branch,
                                          math.sqrt(area_um2), math.sqrt(area_um2), 1)
    return design


def test_vret_sigma_against_hand_calculation():
    # The pair, the mirror, the follower and the shunt with their replicas
    # count once in VT and 1/(gm/ID) in mobility, and the gate stage is
    # divided by the gain of 1e6: six NMOS and two PMOS terms.
    coefficients = {"nmos": (4e-3, 5e-3), "pmos": (2e-3, 3e-3)}
    sigma = retbuf.vret_sigma(hand_design(4.0), hand_point(10.0), coefficients)
    nmos = 6 * ((4e-3 / 2) ** 2 + (0.1 * 5e-3 / 2) ** 2)
    pmos = 2 * ((2e-3 / 2) ** 2 + (0.1 * 3e-3 / 2) ** 2)
    assert sigma == pytest.approx(math.sqrt(nmos + pmos), rel=1e-4)


def test_vret_sigma_falls_with_the_square_root_of_area():
    coefficients = {"nmos": (4e-3, 5e-3), "pmos": (2e-3, 3e-3)}
    small = retbuf.vret_sigma(hand_design(1.0), hand_point(), coefficients)
    large = retbuf.vret_sigma(hand_design(4.0), hand_point(), coefficients)
    assert small == pytest.approx(2 * large, rel=1e-6)


def test_vret_sigma_without_a_device_fails():
    point = hand_point()
    del point["devices"]["MRS"]
    with pytest.raises(KeyError):
        retbuf.vret_sigma(hand_design(), point, {"nmos": (4e-3, 5e-3), "pmos": (2e-3, 3e-3)})



# ------------------------------------------------------------------------------
# the write path's equations
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def path_at_rest(problem, chosen):
    """The write path at tt with both followers at rest and the cell at the new level."""
    ret = amp.design_from("ret_buf", chosen["blocks"]["ret_buf"])
    op = dcop.operating_point(ret, problem.tables["tt"], problem.vret, problem.vdd, dcop.GridDevices)
    write_op = problem.write_rest["tt"][problem.high]
    path = retbuf.WritePath(problem.write, write_op, ret, op, problem.tables["tt"], problem.cells["tt"], 1.0, 900.0)
    state = np.array([write_op["node"][node] for node in path.write.nodes] +
                     [op["node"][node] for node in path.ret.nodes] + [problem.high, op["node"]["OUT"]])
    return path, state


def test_write_path_jacobian_is_the_slope_of_its_currents(problem, path_at_rest):
    path, state = path_at_rest
    flow, matrix = path.residual(state, problem.high, problem.vret, problem.vdd, True)
    step = 1e-7
    for column in range(len(state)):
        moved = state.copy()
        moved[column] += step
        slope = (path.residual(moved, problem.high, problem.vret, problem.vdd, True)[0] - flow) / step
        assert np.linalg.norm(slope - matrix[:, column]) <= 1e-3 * np.linalg.norm(matrix[:, column]) + 1e-9, \
            list(path.index)[column]


def test_write_path_rows_hold_each_block_alone(problem, path_at_rest):
    path, state = path_at_rest
    flow, matrix = path.residual(state, problem.high, problem.vret, problem.vdd, False)
    split = path.split
    values = path.evaluator.newton(*dcop.terminals(path, np.concatenate(
        [state, [problem.vdd, 0.0, problem.high, problem.vret]]))[:3])
    write = path.write
    volts = write.voltages(state[:split], problem.high, problem.vdd)
    alone = write.assemble({key: value[:len(write.devices)] for key, value in values.items()},
                           write.terminals(volts)[3])
    assert np.array_equal(flow[:split], alone[0])
    assert np.array_equal(matrix[:split, :split], alone[1])
    assert not matrix[:split, split:path.size].any()
