# ------------------------------------------------------------------------------
# search.py: write amplifier sized by search among candidates
# ------------------------------------------------------------------------------
import math
import time
from dataclasses import dataclass, field

import numpy as np
import scipy.linalg

from . import ToolError
from . import amplifier as amp
from . import dcop
from . import loopgain
from . import network
from . import topology as topologies

# options of every search variable
GM_ID = (6.0, 9.0, 12.0, 15.0, 18.0, 21.0, 24.0)
LENGTHS_UM = (0.13, 0.18, 0.26, 0.38, 0.55, 0.8, 1.2, 2.0)
CURRENTS_UA = {
    "leg":       (2.5, 5.0, 10.0),
    "tail":      (10.0, 15.0, 20.0, 30.0, 40.0, 60.0, 80.0, 120.0),
    "casc":      (5.0, 8.0, 12.0, 20.0, 30.0, 45.0),
    "copy":      (2.5, 5.0, 10.0, 20.0, 40.0),
    "quiescent": (20.0, 30.0, 45.0, 60.0, 90.0, 130.0, 180.0),
}
CC_PF = (0.05, 0.08, 0.12, 0.18, 0.27, 0.4, 0.6, 0.9)
LEAD_W_UM = (0.3, 0.6, 1.2, 2.5, 5.0, 10.0)

# Starts of the descent: every option list at its middle, then at weak
# inversion and long devices, then at moderate inversion and short devices.
# With the bus wiring in the model, the first two alone found no feasible
# design of cs1p0, although a design of 170 uA that they had found without
# the wiring stayed feasible with it.
STARTS = ({"gm_id": 15.0, "l_um": 0.38}, {"gm_id": 21.0, "l_um": 0.8}, {"gm_id": 12.0, "l_um": 0.26})
PASSES = 4

# after the descent, moves of two or three variables at once by one option, from a fixed seed
JUMPS = 200
SEED = 16

# A fall of the score beyond LEAST_GAIN is a gain, and a move that stays
# within LEAST_GAIN of the lowest score of its start is taken as a level move.
LEAST_GAIN = 1e-6

# feasible designs of least current that the ranking offers, the last stage's options
RANKED = 12

STEP_UM = 0.05

MARGIN_V = amp.MARGIN_V
MARGIN_CORNERS = amp.MARGIN_CORNERS
STEP_CORNERS = ("tt", "ss", "ff")
CORNERS = ("ss_cold", "ss", "ff", "tt")

# constraints in the order the search applies them; a design is refused by the first it misses
REFUSALS = ("sizing", "finger budget", "operating point", "margin rule", "current budget", "phase margin",
            "settling")

# scores of designs whose figures cannot be computed
HARD = {"sizing": 100.0, "operating point": 50.0, "phase margin": 20.0}

# times of the settling screen after the track start, ns
TIMES_NS = (15.0, 19.0, 23.0)
END_NS = 60.0
SAMPLE_NS = 0.25

# states of the settling screen taken one step at a time before the powers of the step take over
BLOCK = 16
FREQUENCIES = np.logspace(3, 10.5, 121)


class SearchError(ToolError):
    pass


# ------------------------------------------------------------------------------
# problem and design
# ------------------------------------------------------------------------------
@dataclass
class Problem:
    """Targets, budgets, levels and loads of the write amplifier at every corner."""
    tables: dict
    vdd: float
    low: float
    high: float
    supply_a: float
    max_fingers: int
    max_finger_um: float
    pm_deg: float
    settle_v: float
    blank_s: float
    loads: dict               # corner: amp.Load of the write bus with the tracking cell
    cells: dict               # corner: the cell's Ron(S1) curve, Cs, plates, Ron(S2) and return bus


class Variables:
    """The searched currents (branch, uA) and roles (role, gm/ID, L) of a design."""

    def current(self, name):
        return dict(self.currents)[name] * 1e-6

    def role(self, name):
        for role, gm_id, length in self.roles:
            if role == name:
                return gm_id, length
        raise SearchError(f"no role {name} among the search variables")


@dataclass(frozen=True)
class Params(Variables):
    currents: tuple           # (branch, uA) pairs
    cc_pf: float
    roles: tuple              # (role, gm/ID, L) rows
    lead_w_um: float = 0.0


@dataclass
class Outcome:
    params: Params
    stage: int
    violation: float
    refused_by: str = None
    design: object = None
    figures: dict = field(default_factory=dict)
    partial: bool = False     # left before its last figures, its score a bound from below

    @property
    def score(self):
        """Lower is better. A feasible design scores its current over the budget, at most 1, and
        a refused one 1 plus the sum of its shortfalls, each relative to its bound."""
        return self.violation


_densities = {}


def density(table, kind, l_um, gm_id, finger_um):
    """Current per um of a device at a gm/ID, VDS 0.3 V and VSB 0, on the table's grid in L."""
    key = (table.corner, kind, l_um, gm_id, round(finger_um, 3))
    if key in _densities:
        return _densities[key]
    grid = table.grid
    length = np.nonzero(np.isclose(grid["l_um"], l_um, rtol=0, atol=1e-9))[0]
    if length.size == 0:
        raise SearchError(f"L = {l_um:g} um is not on the table's grid")
    log_wf = np.log(grid["wf_um"])
    place = float(np.clip(np.interp(math.log(finger_um), log_wf, np.arange(len(log_wf))), 0, len(log_wf) - 1))
    low = min(int(place), len(log_wf) - 2)
    share = place - low
    vds = int(np.argmin(np.abs(grid["vds"] - 0.3)))
    curves = {}
    for quantity in ("id", "gm"):
        array = table.arrays[(kind, quantity)][length[0], low:low + 2, 0, vds, :]
        curves[quantity] = array[0] * (1 - share) + array[1] * share
    with np.errstate(divide="ignore", invalid="ignore"):
        ratio = np.where(curves["id"] > 0, curves["gm"] / curves["id"], 0.0)

    # above the peak of gm/ID it falls with VGS, where each value has one bias
    peak = int(np.argmax(ratio))
    falling = ratio[peak:]
    if not falling[-1] <= gm_id <= falling[0]:
        value = None
    else:
        value = float(np.interp(-gm_id, -falling, curves["id"][peak:]))
    _densities[key] = value
    return value


def sized(table, kind, length, gm_id, current, max_finger_um):
    """Fingers and width of a device carrying a current at a gm/ID, or None where it is out of reach.

    The current density is read at the finger width that the first pass
    gives, because it changes with the finger.
    """
    finger = min(max_finger_um, 10.0)
    for _ in range(2):
        per_um = density(table, kind, length, gm_id, finger)
        if per_um is None:
            return None
        fingers, width = amp.whole_fingers(current / per_um, max_finger_um, STEP_UM)
        finger = width / fingers
    return fingers, width


def build(topology, params, table, max_finger_um):
    """Device sizes of a candidate from its search variables, or None where a gm/ID is out of reach."""
    values = {name: params.current(name) for name in topology.currents}
    design = amp.Design("write_amp", {**values, "ref": topologies.IB_A}, params.cc_pf * 1e-12, topology=topology)
    for name, kind, role, drain, gate, source, bulk, branch in topology.devices:
        gm_id, length = params.role(role)
        if not np.any(np.abs(table.grid["l_um"] - length) <= 1e-9):
            raise SearchError(f"{name}: L = {length:g} um is not on the table's grid")
        if role in topologies.RESISTOR_ROLES:
            width = params.lead_w_um
        else:
            found = sized(table, kind, length, gm_id, topology.branch(branch, values), max_finger_um)
            if found is None:
                return None
            width = found[1]
        fingers, width = amp.whole_fingers(width, max_finger_um, STEP_UM)
        design.devices[name] = amp.Device(name, kind, role, drain, gate, source, bulk, branch, width, length,
                                          fingers)
        design.gm_id[role] = gm_id
    return design


def fingers_of(design):
    return sum(device.fingers for device in design.devices.values())


# ------------------------------------------------------------------------------
# figures of one design
# ------------------------------------------------------------------------------
def exempt(topology, device, level, low):
    """Roles exempt from the margin rule: a resistor everywhere, the output NMOS at the bottom."""
    if device.role in topologies.RESISTOR_ROLES:
        return True
    return device.name in topology.low_exempt and abs(level - low) < 1e-9


def least_margin(topology, design, ops, low):
    """Least VDS - VDSsat over the margin corners, and the total shortfall below the rule."""
    worst, short = None, 0.0
    for (corner, level), op in ops.items():
        if corner not in MARGIN_CORNERS:
            continue
        for device in design.devices.values():
            if exempt(topology, device, level, low):
                continue
            margin = op["devices"][device.name]["margin"]
            short += max(MARGIN_V - margin, 0.0)
            if worst is None or margin < worst[0]:
                worst = (margin, device.name, corner, level)
    if worst is None:
        raise SearchError(f"{topology.name}: every device is exempt from the margin rule")
    return worst, short


def response(net, frequencies, node):
    """Node voltage of a network at many frequencies in one solve."""
    omega = 2j * np.pi * np.asarray(frequencies)
    matrices = net.g[None, :, :] + omega[:, None, None] * net.c[None, :, :]
    rhs = net.b0[None, :] + omega[:, None] * net.b1[None, :]
    return np.linalg.solve(matrices, rhs[..., None])[:, net.index[node], 0]


def loop_margin(design, op, load):
    net = amp.block_network(design, op, load, "loop")
    return loopgain.margin(FREQUENCIES, -response(net, FREQUENCIES, design.feedback), source=f"{design.name} model")


def cell_network(design, op, cell, mim, ron1, connected):
    """The follower with its bus, the tracking cell and the return bus, the cell joined when asked."""
    net = network.Network(list(design.nodes) + ["SIG", "REF", "RB"],
                          {"INP": network.DRIVEN, "INN": "OUT"})
    amp.stamp_block(net, design, op, mim_scale=mim)
    net.capacitance("OUT", network.GROUND, cell["write_bus_f"])
    net.capacitance("SIG", "REF", cell["cs_f"])
    net.capacitance("SIG", network.GROUND, cell["plate_sig_f"])
    net.capacitance("REF", network.GROUND, cell["plate_ref_f"])
    net.capacitance("RB", network.GROUND, cell["return_bus_f"])
    net.conductance("RB", network.GROUND, 1 / cell["rout_ohm"])
    if connected:
        connect(net, cell, ron1)
    return net


def connect(net, cell, ron1):
    """S1 and S2 closed: the cell joined to both buses."""
    net.conductance("OUT", "SIG", 1 / ron1)
    net.conductance("REF", "RB", 1 / cell["s2_ohm"])


def screen_step(design, op, cell, mim, level, change, slew_v_per_s, tau_s, blank_s):
    """Cell error of the linear path after a step, delayed by the slew beyond its linear range.

    The follower alone moves from the step until the track starts, then the
    cell, holding the old level, joins both buses.
    """
    levels, ohms = cell["s1_curve"]
    ron1 = float(np.interp(level, levels, ohms))
    free = cell_network(design, op, cell, mim, ron1, False)
    joined = free.copy()
    connect(joined, cell, ron1)
    inverse = joined.inverse_c()
    old = -change * np.linalg.solve(joined.g, joined.b0)
    jump = inverse @ joined.b1 * change
    delay = max(0.0, abs(change) / slew_v_per_s - tau_s)
    start = delay - blank_s

    # the step, then the blank with the free follower, then the track
    if start < 0:
        state = scipy.linalg.expm(-inverse @ free.g * (-start)) @ (old + jump)
        offset = 0.0
    else:
        state, offset = old + jump, start
    step = scipy.linalg.expm(-inverse @ joined.g * SAMPLE_NS * 1e-9)
    sig, ref = joined.index["SIG"], joined.index["REF"]
    count = int(round(END_NS / SAMPLE_NS)) + 1
    times = np.arange(count) * SAMPLE_NS * 1e-9
    errors = np.full(count, old[sig] - old[ref])
    first = int(np.count_nonzero(times < offset))
    states = propagate(step, state, count - first)
    errors[first:] = states[:, sig] - states[:, ref]
    at = {moment: float(np.interp(moment * 1e-9, times, errors)) for moment in TIMES_NS}
    after = np.abs(errors[times >= TIMES_NS[-1] * 1e-9 - 1e-15])
    return {"error_v": at, "envelope_v": float(after.max()), "delay_s": delay}


def propagate(step, state, count, block=BLOCK):
    """The state and count - 1 steps of it, a row each.

    The first block of states takes one step at a time, then each block
    is the one before it moved by the step's power of the block's length,
    so that a long run costs few products.
    """
    found = np.empty((count, len(state)))
    if count == 0:
        return found
    head = min(block, count)
    found[0] = state
    for index in range(1, head):
        found[index] = step @ found[index - 1]
    power = np.linalg.matrix_power(step, block)
    for start in range(block, count, block):
        stop = min(start + block, count)
        found[start:stop] = (found[start - block:stop - block] @ power.T)
    return found


def output_limits(design, op, table, evaluator=None):
    """Largest current of each output device with its gate driven 0.3 V past its rest.

    evaluator, a dcop.GridDevices of the design's devices on the same table,
    saves making one for the two devices.
    """
    names = (design.topology.output_p, design.topology.output_n)
    devices = list(design.devices)
    if evaluator is None:
        evaluator = dcop.GridDevices(table, [design.devices[name] for name in names])
    else:
        evaluator = evaluator.subset([devices.index(name) for name in names])
    values = [op["devices"][name] for name in names]
    found = evaluator.evaluate(np.array([entry["vgs"] + 0.3 for entry in values]),
                               np.array([entry["vds"] for entry in values]),
                               np.array([entry["vsb"] for entry in values]), ("id",))["id"]
    limits = {name: float(value) for name, value in zip(names, found)}
    if design.topology.name == "C":
        # the modulated source carries at most twice its rest, with the whole tail on its side
        limits[design.topology.output_p] = 2 * op["devices"][design.topology.output_p]["current"]
    return limits


class Search:
    """Coordinate descent over the options of every variable of each candidate."""

    refusals = REFUSALS
    starts = STARTS
    jumps = JUMPS
    passes = PASSES
    candidates = topologies.CANDIDATES

    def summary(self, outcome):
        return summary(outcome)

    # leave a design early where it cannot come below the bar: refused already, or dearer than it
    prune = True

    # least fall of the score that the descent takes as a move, and whether it takes level moves
    least_gain = LEAST_GAIN
    level_moves = True

    def bar(self, current, level):
        """Score below which a trial is taken."""
        if self.level_moves:
            return level + self.least_gain
        return current.score - self.least_gain

    def __init__(self, problem, evaluator=dcop.GridDevices):
        self.problem = problem
        self.evaluator = evaluator
        self.warm = {}
        self.seen = {}
        self.grids = {}
        self.solved = {}

    def levels(self):
        """Input levels of the operating points: both ends of the range."""
        return self.problem.low, self.problem.high

    def operating_points(self, design, fields=dcop.FIELDS):
        """Operating points at every corner and level, each from the last design's at the same.

        The circuits are solved side by side, but a failure stops the design
        as it would in turn: the starts of the circuits after it stay. fields
        limits the quantities of each device until complete() adds the rest.
        """
        problem = self.problem
        devices = list(design.devices.values())
        self.grids = {}
        circuits, keys = [], []
        evaluator = None
        for corner in CORNERS:
            table = problem.tables[corner]
            try:
                evaluator = evaluator.on(table) if isinstance(evaluator, dcop.GridDevices) else None
            except dcop.OperatingPointError:
                evaluator = None
            evaluator = evaluator or self.evaluator(table, devices)
            circuit = dcop.Circuit(design.topology, devices, evaluator, design.cc_f, design.caps)
            if isinstance(circuit.evaluator, dcop.GridDevices):
                self.grids[corner] = circuit.evaluator
            for level in self.levels():
                circuits.append(circuit)
                keys.append((design.topology.name, corner, level))
        states = dcop.solve_many(circuits, [key[2] for key in keys], problem.vdd,
                                 [self.warm.get(key) for key in keys])
        for key, state in zip(keys, states):
            if isinstance(state, dcop.OperatingPointError):
                raise state
            self.warm[key] = state
        self.solved = {key[1:]: (circuit, state) for key, circuit, state in zip(keys, circuits, states)}
        return self.complete(CORNERS, fields)

    def complete(self, corners, fields=dcop.FIELDS, ops=None):
        """Operating points of the last design solved at some corners, those of one corner together."""
        ops = dict(ops or {})
        for corner in corners:
            chosen = [(key, circuit, state) for key, (circuit, state) in self.solved.items() if key[0] == corner]
            found = chosen[0][1].points([state for _, _, state in chosen], [key[1] for key, _, _ in chosen],
                                        self.problem.vdd, fields)
            ops.update({key: op for (key, _, _), op in zip(chosen, found)})
        return ops

    def evaluate(self, topology, params, bar=None):
        """Outcome of a design, judged once.

        With a bar, a design refused by an earlier constraint is left as
        soon as its score cannot come below the bar, and one within every
        budget so far whose current alone keeps it from the bar is left
        before its loops and steps (postponed). Its outcome is then partial,
        refused by the same constraint or by none yet, with its score bounded
        from below, and it is judged again where a later bar asks for more
        or the ranking needs it.
        """
        key = (topology.name, params)
        known = self.seen.get(key)
        if known is not None and (not known.partial or (bar is not None and known.score >= bar)):
            return known
        outcome = self._evaluate(topology, params, bar if self.prune else None)
        self.seen[key] = outcome
        return outcome

    def _evaluate(self, topology, params, bar=None):
        problem = self.problem
        design = build(topology, params, problem.tables["tt"], problem.max_finger_um)
        if design is None:
            return Outcome(params, 0, HARD["sizing"], "sizing")
        fingers = fingers_of(design)
        figures = {"fingers": fingers}
        excess = {"finger budget": max(fingers - problem.max_fingers, 0) / problem.max_fingers}
        def first_missed(fallback):
            missed = [reason for reason in REFUSALS if excess.get(reason, 0.0) > 0]
            return missed[0] if missed else fallback

        def beaten():
            """A partial outcome where the design is refused already and cannot come below the bar."""
            missed = first_missed(None)
            if bar is None or missed is None or 1.0 + sum(excess.values()) < bar:
                return None
            return Outcome(params, REFUSALS.index(missed), 1.0 + sum(excess.values()), missed, design, figures,
                           partial=True)

        if beaten():
            return beaten()
        try:
            ops = self.operating_points(design, dcop.MARGINS)
        except dcop.OperatingPointError:
            reason = first_missed("operating point")
            return Outcome(params, REFUSALS.index(reason), HARD["operating point"] + excess["finger budget"], reason,
                           design, figures)

        worst, short = least_margin(topology, design, ops, problem.low)
        figures["least_margin"] = {"margin_mv": worst[0] * 1e3, "device": worst[1], "corner": worst[2],
                                   "level_v": worst[3]}
        excess["margin rule"] = short / MARGIN_V

        supplies = {key: dcop.supply_current(topology, op) for key, op in ops.items()}
        heaviest = max(supplies, key=supplies.get)
        figures["supply_ua"] = supplies[heaviest] * 1e6
        figures["supply_at"] = {"corner": heaviest[0], "level_v": heaviest[1]}
        excess["current budget"] = max(supplies[heaviest] / problem.supply_a - 1, 0.0)
        if beaten():
            return beaten()
        if self.postponed(bar, excess, supplies[heaviest]):
            return Outcome(params, len(REFUSALS), supplies[heaviest] / problem.supply_a, None, design, figures,
                           partial=True)
        ops = self.complete(STEP_CORNERS, ops=ops)

        # loop and step at each sign-off corner, the new level of each direction
        cases = [(corner, direction, level, change) for corner in STEP_CORNERS
                 for direction, level, change in (("up", problem.high, problem.high - problem.low),
                                                  ("down", problem.low, problem.low - problem.high))]
        margins, steps = {}, {}
        for corner, direction, level, change in cases:
            try:
                margins[(corner, direction)] = loop_margin(design, ops[(corner, level)], problem.loads[corner])
            except loopgain.LoopGainError:
                reason = first_missed("phase margin")
                return Outcome(params, REFUSALS.index(reason), HARD["phase margin"] + sum(excess.values()),
                               reason, design, figures)
        least_pm = min(margins, key=lambda key: margins[key].pm_deg)
        figures["pm_deg"] = margins[least_pm].pm_deg
        figures["pm_at"] = "/".join(least_pm)
        figures["ugf_mhz"] = min(margin.ugf_hz for margin in margins.values()) / 1e6
        excess["phase margin"] = max(problem.pm_deg - figures["pm_deg"], 0.0) / problem.pm_deg
        if beaten():
            return beaten()

        for corner, direction, level, change in cases:
            op = ops[(corner, level)]
            load = problem.loads[corner]
            margin = margins[(corner, direction)]
            cc_f = load.mim_scale * design.cc_f
            limits = output_limits(design, op, problem.tables[corner], self.grids.get(corner))
            output = limits[topology.output_p if change > 0 else topology.output_n]
            cell = problem.cells[corner]
            load_f = cell["write_bus_f"] + cell["cs_f"] + cc_f
            slew = min(op["devices"][topology.tail]["current"] / cc_f, output / load_f)
            tau = 1 / (2 * math.pi * margin.ugf_hz)
            steps[(corner, direction)] = screen_step(design, op, cell, load.mim_scale, level, change, slew, tau,
                                                     problem.blank_s)

        slowest = max(steps, key=lambda key: steps[key]["envelope_v"])
        figures["settle_mv"] = steps[slowest]["envelope_v"] * 1e3
        figures["settle_at"] = "/".join(slowest)
        figures["slew_delay_ns"] = max(step["delay_s"] for step in steps.values()) * 1e9
        excess["settling"] = max(math.log10(max(steps[slowest]["envelope_v"], 1e-12) / problem.settle_v), 0.0)

        missed = [reason for reason in REFUSALS if excess.get(reason, 0.0) > 0]
        if missed:
            return Outcome(params, REFUSALS.index(missed[0]), 1.0 + sum(excess.values()), missed[0], design,
                           figures)
        return Outcome(params, len(REFUSALS), supplies[heaviest] / problem.supply_a, None, design, figures)

    # --------------------------------------------------------------------------
    # the descent
    # --------------------------------------------------------------------------
    def variables(self, topology):
        """(name, options) of every variable of a candidate, in the order the descent visits them."""
        rows = [(f"current:{name}", CURRENTS_UA[name]) for name in topology.currents]
        rows.append(("cc_pf", CC_PF))
        if topology.lead:
            rows.append(("lead_w_um", LEAD_W_UM))
        for role in topology.roles:
            if role not in topologies.RESISTOR_ROLES:
                rows.append((f"gm_id:{role}", GM_ID))
            rows.append((f"l_um:{role}", LENGTHS_UM))
        return rows

    @staticmethod
    def params(topology, choice):
        currents = tuple((name, choice[f"current:{name}"]) for name in topology.currents)
        roles = tuple((role, choice.get(f"gm_id:{role}", 0.0), choice[f"l_um:{role}"]) for role in topology.roles)
        return Params(currents, choice["cc_pf"], roles, choice.get("lead_w_um", 0.0))

    def start(self, topology, start):
        choice = {}
        for name, options in self.variables(topology):
            kind = name.split(":")[0]
            target = start.get(kind, options[len(options) // 2])
            choice[name] = min(options, key=lambda option: abs(option - target))
        return choice

    def descend(self, topology):
        """Best outcome of the candidate, and the count of designs refused by each constraint.

        A move is taken where it lowers the score, or leaves it within
        least_gain of the lowest score of the start, so that the descent
        crosses a level stretch, such as that of a capacitor that leaves
        the supply current as it is. Passes end when one lowers nothing.
        """
        best = None
        variables = self.variables(topology)
        for start in self.starts:
            choice = self.start(topology, start)
            current = self.evaluate(topology, self.params(topology, choice))
            level = current.score
            for _ in range(self.passes):
                moved = False
                for name, options in variables:
                    for option in options:
                        if option == choice[name]:
                            continue
                        trial = dict(choice, **{name: option})
                        outcome = self.evaluate(topology, self.params(topology, trial), self.bar(current, level))
                        if outcome.score < self.bar(current, level):
                            moved = moved or outcome.score < level - self.least_gain
                            choice, current, level = trial, outcome, min(level, outcome.score)
                if not moved:
                    break

            # a corner of the feasible region needs several variables to move together
            generator = np.random.default_rng(SEED)
            for _ in range(self.jumps):
                trial = dict(choice)
                for position in generator.choice(len(variables), size=int(generator.integers(2, 4)), replace=False):
                    name, options = variables[position]
                    index = options.index(trial[name]) + int(generator.choice((-1, 1)))
                    trial[name] = options[min(max(index, 0), len(options) - 1)]
                outcome = self.evaluate(topology, self.params(topology, trial), self.bar(current, level))
                if outcome.score < self.bar(current, level):
                    choice, current, level = trial, outcome, min(level, outcome.score)
            if best is None or current.score < best.score:
                best = current
        counts, feasible, _ = self.tally(topology)
        return best, counts, feasible

    def tally(self, topology):
        """Designs of a candidate refused by each constraint, those feasible, and those left unjudged."""
        counts = {reason: 0 for reason in self.refusals}
        feasible = unjudged = 0
        for (name, _), outcome in self.seen.items():
            if name != topology.name:
                continue
            if outcome.refused_by is not None:
                counts[outcome.refused_by] += 1
            elif outcome.partial:
                unjudged += 1
            else:
                feasible += 1
        return counts, feasible, unjudged

    def postponed(self, bar, excess, supply_a):
        """Whether a design within every budget so far is left unjudged, because it costs more current
        than the bar allows and so can only enter the ranking."""
        return (bar is not None and bar <= 1.0 and not any(value > 0 for value in excess.values())
                and supply_a / self.problem.supply_a >= bar)

    def settle_ranking(self, count=RANKED):
        """Judge the designs left unjudged, least current first, until they can change no place among
        the count feasible designs of least current."""
        def key(outcome):
            return outcome.figures["supply_ua"], outcome.params.cc_pf

        while True:
            feasible = sorted((outcome for outcome in self.seen.values()
                               if outcome.refused_by is None and not outcome.partial), key=key)
            waiting = sorted(((name, outcome) for (name, _), outcome in self.seen.items()
                              if outcome.refused_by is None and outcome.partial), key=lambda item: key(item[1]))
            if not waiting or (len(feasible) >= count and key(waiting[0][1]) >= key(feasible[count - 1])):
                return
            name, outcome = waiting[0]
            self.evaluate(self.candidates[name], outcome.params)


def choose(outcomes):
    """Feasible outcome of least supply current; where none is feasible, None.

    outcomes maps a candidate's name to its best outcome.
    """
    feasible = {name: outcome for name, outcome in outcomes.items()
                if outcome is not None and outcome.refused_by is None}
    if not feasible:
        return None
    return min(feasible, key=lambda name: (feasible[name].figures["supply_ua"], name))


def summary(outcome):
    """Entry of an outcome in sizes.json."""
    params = outcome.params
    entry = {
        "refused_by": outcome.refused_by,
        "currents_ua": dict(params.currents),
        "cc_pf": params.cc_pf,
        "roles": {role: {"gm_id": gm_id, "l_um": length} for role, gm_id, length in params.roles},
        "figures": outcome.figures,
    }
    if params.lead_w_um:
        entry["lead_w_um"] = params.lead_w_um
    return entry


def run(problem, candidates=None, evaluator=dcop.GridDevices, kind=Search, fallbacks=1):
    """Best design of every candidate, the refusal counts and the chosen candidate."""
    start = time.monotonic()
    search = kind(problem, evaluator)
    result = {"candidates": {}}
    outcomes = {}
    seconds = {}
    for name in candidates or search.candidates:
        begun = time.monotonic()
        outcomes[name] = search.descend(search.candidates[name])[0]
        seconds[name] = time.monotonic() - begun
    search.settle_ranking()
    for name, best in outcomes.items():
        topology = search.candidates[name]
        counts, feasible, unjudged = search.tally(topology)
        result["candidates"][name] = {
            "about": topology.about,
            "evaluated": sum(counts.values()) + feasible + unjudged,
            "feasible": feasible,
            "unjudged": unjudged,
            "refused": counts,
            "best": search.summary(best) if best is not None else None,
            "seconds": seconds[name],
        }
    result["chosen"] = choose(outcomes)
    result["seconds"] = time.monotonic() - start
    return result, outcomes, ranking(search.seen.values(), fallbacks=fallbacks)


def ranking(outcomes, feasible_count=RANKED, fallbacks=1):
    """Feasible outcomes by supply current, then the refused outcomes of least shortfall.

    One refused outcome follows the feasible ones. Where none is feasible,
    up to fallbacks do, least shortfall first, so that a fallback without an
    operating point from a cold start leaves the next one.
    """
    outcomes = list(outcomes)
    feasible = sorted((outcome for outcome in outcomes if outcome.refused_by is None and not outcome.partial),
                      key=lambda outcome: (outcome.figures["supply_ua"], outcome.params.cc_pf))
    refused = sorted((outcome for outcome in outcomes
                      if outcome.refused_by is not None and outcome.design is not None and not outcome.partial),
                     key=lambda outcome: outcome.score)
    return feasible[:feasible_count] + refused[:1 if feasible else fallbacks]