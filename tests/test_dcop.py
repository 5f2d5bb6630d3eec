# ------------------------------------------------------------------------------
# test_dcop.py: grid evaluation and operating points of a searched design
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import numpy as np
import pytest

from llascasizer import dcop
from llascasizer import search
from llascasizer import tables
from llascasizer import topology as topologies

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
C = topologies.CANDIDATE_C

# a design of candidate C as the search of cs1p0 found it
FOUND = {
    "current:leg": 2.5, "current:tail": 40.0, "current:copy": 5.0, "current:quiescent": 90.0,
    "cc_pf": 0.27, "lead_w_um": 0.6,
    "gm_id:mirror_n": 21.0, "l_um:mirror_n": 0.38, "gm_id:mirror_p": 18.0, "l_um:mirror_p": 0.18,
    "gm_id:pair": 15.0, "l_um:pair": 0.38, "gm_id:load_n": 24.0, "l_um:load_n": 0.38,
    "gm_id:top_p": 6.0, "l_um:top_p": 0.13, "gm_id:out_n": 24.0, "l_um:out_n": 0.38, "l_um:lead": 0.18,
}


@pytest.fixture(scope="module")
def corners(kit):
    return {name: tables.load(name, TABLES, kit) for name in ("tt", "ss")}


@pytest.fixture(scope="module")
def devices(corners):
    design = search.build(C, search.Search.params(C, FOUND), corners["tt"], 10.0)
    return design, list(design.devices.values())


def reference(evaluator, vgs, vds, vsb, quantity):
    """One device at a time, the interpolation written out: finger width, then VSB, VDS and VGS."""
    table, grid = evaluator.table, evaluator.table.grid
    first = grid["vds"][1]
    found = []
    for position, device in enumerate(evaluator.devices):
        length = int(np.argmin(np.abs(grid["l_um"] - device.l_um)))
        log_wf = np.log(grid["wf_um"])
        place = round(float(np.interp(math.log(device.w_um / device.fingers), log_wf, np.arange(len(log_wf)))), 4)
        low = min(int(place), len(log_wf) - 2)
        plane = table.arrays[(device.kind, quantity)][length]
        plane = plane[low] * (1 - (place - low)) + plane[low + 1] * (place - low)
        drain = min(max(vds[position], 0.0), grid["vds"][-1])
        values = (min(max(vsb[position], 0.0), grid["vsb"][-1]), max(drain, first),
                  min(max(vgs[position], 0.0), grid["vgs"][-1]))
        cells = []
        for axis, value in zip(("vsb", "vds", "vgs"), values):
            points = grid[axis]
            index = min(max(int(np.searchsorted(points, value, side="right")) - 1, 0), len(points) - 2)
            cells.append((index, (value - points[index]) / (points[index + 1] - points[index])))
        total = 0.0
        for b in (0, 1):
            for d in (0, 1):
                for g in (0, 1):
                    weight = 1.0
                    for (index, share), side in zip(cells, (b, d, g)):
                        weight *= share if side else 1 - share
                    point = plane[cells[0][0] + b, cells[1][0] + d, cells[2][0] + g]
                    total += weight * (math.log(max(point, 1e-30)) if quantity == "id" else point)
        below = drain / first if drain < first else 1.0
        value = math.exp(total) * below if quantity == "id" else total * (below if quantity in ("gm", "gmb") else 1)
        found.append(value if quantity == "vdss" else value * device.w_um)
    return np.array(found)


class Named(dcop.GridDevices):
    def __init__(self, table, devices):
        super().__init__(table, devices)
        self.devices = devices


# ------------------------------------------------------------------------------
# evaluation on the grid
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("quantity", ["id", "gm", "gds", "vdss", "cgg"])
def test_evaluation_against_the_interpolation_written_out(corners, devices, quantity):
    _, found = devices
    evaluator = Named(corners["tt"], found)
    generator = np.random.default_rng(3)
    vgs, vsb = generator.uniform(0.1, 1.1, (2, len(found)))
    vds = np.where(np.arange(len(found)) % 3 == 0, 0.006, generator.uniform(0.1, 1.1, len(found)))
    assert np.allclose(evaluator.evaluate(vgs, vds, vsb, (quantity,))[quantity],
                       reference(evaluator, vgs, vds, vsb, quantity), rtol=1e-12, atol=0)


def test_one_row_of_fields_equals_the_same_row_among_all(corners, devices):
    _, found = devices
    evaluator = dcop.GridDevices(corners["ss"], found)
    vgs, vds, vsb = np.random.default_rng(4).uniform(0.0, 1.2, (3, len(found)))
    every = evaluator.evaluate(vgs, vds, vsb, dcop.FIELDS)
    for quantity in ("vdss", "gm", "id"):
        assert np.array_equal(evaluator.evaluate(vgs, vds, vsb, (quantity,))[quantity], every[quantity])


def test_subset_and_other_table_equal_a_fresh_evaluator(corners, devices):
    _, found = devices
    evaluator = dcop.GridDevices(corners["tt"], found)
    vgs, vds, vsb = np.random.default_rng(5).uniform(0.0, 1.2, (3, 2))
    part = evaluator.on(corners["ss"]).subset([4, 1])
    fresh = dcop.GridDevices(corners["ss"], [found[4], found[1]])
    assert np.array_equal(part.evaluate(vgs, vds, vsb, ("id",))["id"], fresh.evaluate(vgs, vds, vsb, ("id",))["id"])


# The slopes are those of the interpolation, so a finite difference inside
# one cell of the grid gives them back; a slope of the wrong sign or twice
# its size misses by far more than the tolerance.
@pytest.mark.parametrize("name, axis", [("gm", 0), ("gds", 1), ("gmb", 2)])
def test_slopes_against_finite_differences(corners, devices, name, axis):
    _, found = devices
    evaluator = dcop.GridDevices(corners["tt"], found)
    voltages = np.array([np.full(len(found), 0.5130), np.full(len(found), 0.4130), np.full(len(found), 0.1130)])
    slopes = evaluator.newton(*voltages)
    step = 1e-6
    moved = voltages.copy()
    moved[axis] += step
    change = (evaluator.evaluate(*moved, ("id",))["id"] - evaluator.evaluate(*voltages, ("id",))["id"]) / step
    expected = -change if name == "gmb" else change
    assert np.allclose(slopes[name], expected, rtol=1e-4, atol=1e-12)
    assert np.array_equal(slopes["id"], evaluator.evaluate(*voltages, ("id",))["id"])


def test_slope_below_the_first_vds_point_is_the_line_to_zero(corners, devices):
    _, found = devices
    evaluator = dcop.GridDevices(corners["tt"], found)
    vgs, vds, vsb = np.full(len(found), 0.6), np.full(len(found), 0.005), np.zeros(len(found))
    slopes = evaluator.newton(vgs, vds, vsb)
    assert np.allclose(slopes["gds"], slopes["id"] / 0.005, rtol=1e-12)


def test_voltage_beyond_its_axis_has_no_slope(corners, devices):
    _, found = devices
    evaluator = dcop.GridDevices(corners["tt"], found)
    slopes = evaluator.newton(np.full(len(found), 1.5), np.full(len(found), 0.6), np.zeros(len(found)))
    assert np.all(slopes["gm"] == 0.0)


# ------------------------------------------------------------------------------
# operating points side by side
# ------------------------------------------------------------------------------
def circuits(design, found, corners):
    return [dcop.Circuit(C, found, dcop.GridDevices(corners[corner], found), design.cc_f, design.caps)
            for corner in ("tt", "ss") for _ in (0, 1)]


def test_solved_side_by_side_as_each_alone(corners, devices):
    design, found = devices
    group = circuits(design, found, corners)
    levels = [0.05, 0.55, 0.05, 0.55]
    starts = [circuit.solve(level, 1.2) for circuit, level in zip(group, levels)]
    nudged = [start + 0.02 * np.sin(np.arange(len(start))) for start in starts]
    nudged[2] = None
    together = dcop.solve_many(group, levels, 1.2, nudged)
    for circuit, level, start, state in zip(group, levels, nudged, together):
        assert np.array_equal(state, circuit.solve(level, 1.2, start))


def test_start_that_fails_is_solved_from_the_guess(corners, devices):
    design, found = devices
    group = circuits(design, found, corners)[:2]
    levels = [0.05, 0.55]
    good = group[1].solve(0.55, 1.2)
    together = dcop.solve_many(group, levels, 1.2, [np.full(len(good), np.nan), good])
    assert np.array_equal(together[0], group[0].solve(0.05, 1.2))
    assert np.array_equal(together[1], group[1].solve(0.55, 1.2, good))


def test_circuit_without_a_solution_is_an_error(corners, devices, monkeypatch):
    design, found = devices
    group = circuits(design, found, corners)[:2]
    starts = [circuit.solve(0.3, 1.2) for circuit in group]
    monkeypatch.setattr(dcop, "RESIDUAL_A", -1.0)
    together = dcop.solve_many(group, [0.3, 0.3], 1.2, starts)
    assert all(isinstance(state, dcop.OperatingPointError) for state in together)


def test_points_together_equal_each_alone(corners, devices):
    design, found = devices
    circuit = circuits(design, found, corners)[2]
    states = [circuit.solve(level, 1.2) for level in (0.05, 0.55)]
    together = circuit.points(states, [0.05, 0.55], 1.2)
    assert together == [circuit.point(state, level, 1.2) for state, level in zip(states, (0.05, 0.55))]


def test_tables_of_other_axes_are_not_batched(corners, devices):
    _, found = devices
    first = dcop.GridDevices(corners["tt"], found)
    other = dcop.GridDevices(corners["ss"], found)
    other.table = type("Table", (), {"grid": dict(corners["ss"].grid, vgs=corners["ss"].grid["vgs"] * 1.01),
                                     "corner": "ss"})()
    with pytest.raises(dcop.OperatingPointError, match="differ in their axes"):
        dcop.GridBatch([first, other])


# ------------------------------------------------------------------------------
# the pseudo-transient's step
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("largest, expected", [(0.99e-8, 1.0), (1.01e-8, 2e-4)])
def test_step_is_newtons_own_below_the_near_residual(largest, expected):
    assert dcop.next_step(1e-4, 2e-6, 1e-6, largest) == pytest.approx(expected)


@pytest.mark.parametrize("previous, norm, expected", [(2e-6, 1e-6, 2e-4), (1e-6, 2e-6, 0.5e-4), (1e-5, 1e-6, 4e-4)],
                         ids=["falls", "rises", "falls tenfold"])
def test_step_follows_the_fall_of_the_residual_at_most_fourfold(previous, norm, expected):
    assert dcop.next_step(1e-4, previous, norm, 1e-6) == pytest.approx(expected)


@pytest.mark.parametrize("step, previous, norm, expected", [(0.5, 1e-5, 1e-6, 1.0), (2e-12, 1e-6, 1e-5, 1e-12)],
                         ids=["at most 1 s", "at least 1 ps"])
def test_step_stays_within_its_bounds(step, previous, norm, expected):
    assert dcop.next_step(step, previous, norm, 1e-6) == expected


def test_first_step_keeps_its_start():
    assert dcop.next_step(1e-3, None, 1e-6, 1e-6) == 1e-3
