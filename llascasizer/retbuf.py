# ------------------------------------------------------------------------------
# retbuf.py: the return-bus follower sized by search
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import numpy as np

from . import amplifier as amp
from . import dcop
from . import loopgain
from . import network
from . import search as searchmod
from . import topology as topologies

# options of every search variable
CURRENTS_UA = {
    "leg":       (2.5, 5.0, 10.0),
    "tail":      (5.0, 10.0, 20.0, 40.0),
    "gate":      (5.0, 10.0, 20.0, 40.0),
    "quiescent": (40.0, 60.0, 80.0, 100.0, 120.0, 140.0),
}
RATIOS = (2, 3, 4, 6)
CC_PF = (0.1, 0.2, 0.4, 0.8, 1.6)
CAPS_PF = {"cg": (0.0, 0.25, 0.5, 1.0, 2.0, 4.0), "cd": (0.0, 0.25, 0.5, 1.0, 2.0)}

# the first two starts of the write amplifier's descent, and fewer moves after it,
# because a design near its bounds runs the write path's screen
STARTS = searchmod.STARTS[:2]
JUMPS = 100

# constraints in the order the search applies them; a design is refused by the first it misses
REFUSALS = ("sizing", "finger budget", "operating point", "margin rule", "current budget", "vret",
            "phase margin", "settling")

# the corners of the margin rule, and tt for the level of the return bus
CORNERS = searchmod.CORNERS
STEP_CORNERS = searchmod.STEP_CORNERS
DIRECTIONS = ("up", "down")

# time steps of the write path's model, ns: short until FINE_UNTIL_NS after the
# track start, while the write charge flows, then longer. The search's screen
# takes SCREEN_STEPS, the chosen design's figures PREDICTION_STEPS. On the
# chosen designs the screen's share differed from the prediction's by up to
# 0.045 mV, most on cs0p5's falling step at ss.
SCREEN_STEPS = (0.1, 0.2)
PREDICTION_STEPS = (0.025, 0.05)
FINE_UNTIL_NS = 6.0
END_NS = 30.0
TIMES_NS = searchmod.TIMES_NS
NEWTON_STEPS = 30

# settling excess of a design that the screen does not run, a tenfold miss,
# and the sum of the other excesses up to which the screen still runs
UNSCREENED = 1.0
NEAR = 0.1
NEWTON_V = 1e-6


class FollowerError(searchmod.SearchError):
    pass


@dataclass
class Problem:
    """Targets, budgets and loads of the return-bus follower at every corner."""
    tables: dict
    vdd: float
    vret: float
    low: float                # input range of the write path
    high: float
    supply_a: float
    max_fingers: int
    max_finger_um: float
    pm_deg: float
    vret_v: float
    settle_v: float
    blank_s: float
    loads: dict               # corner: {"closed": amp.Load, "open": amp.Load} of the return bus
    cells: dict               # corner: cell and bus elements (settling.cell_loads)
    write: object             # the chosen write amplifier
    write_rest: dict          # corner: {level: operating point of the write amplifier}
    mismatch: dict            # kind: the kit's (A of VT, A of mobility)
    ideal: dict               # (corner, direction): ideal_step of the screen


@dataclass(frozen=True)
class Params(searchmod.Variables):
    currents: tuple           # (branch, uA) pairs
    roles: tuple              # (role, gm/ID, L) rows
    ratio: int
    cg_pf: float
    cd_pf: float
    cc_pf: float = 0.0


def build(topology, params, table, max_finger_um):
    """Device sizes of the follower from its search variables, or None where one is out of reach.

    MF and MS take 'ratio' fingers, and the replica one finger of the same
    width, so that the replica carries 1/ratio of the follower's current at
    the same current density.
    """
    values = {name: params.current(name) for name in topology.currents}
    values["ratio"] = params.ratio
    currents = {**values, "ref": topologies.IB_A, "replica": values["quiescent"] / params.ratio}
    del currents["ratio"]
    design = amp.Design("ret_buf", currents, params.cc_pf * 1e-12, topology=topology,
                        caps={"cg": params.cg_pf * 1e-12, "cd": params.cd_pf * 1e-12})
    partners = set(topologies.REPLICAS.values())
    rows = sorted(topology.devices, key=lambda row: row[0] in topologies.REPLICAS)
    for name, kind, role, drain, gate, source, bulk, branch in rows:
        gm_id, length = params.role(role)
        if not np.any(np.abs(table.grid["l_um"] - length) <= 1e-9):
            raise FollowerError(f"{name}: L = {length:g} um is not on the table's grid")
        current = topology.branch(branch, values)
        if name in topologies.REPLICAS:
            partner = design.devices[topologies.REPLICAS[name]]
            fingers, width = 1, round(partner.w_um / partner.fingers, 6)
        elif name in partners:
            fingers, finger = params.ratio, min(max_finger_um, 10.0)
            for _ in range(2):
                per_um = searchmod.density(table, kind, length, gm_id, finger)
                if per_um is None:
                    return None
                finger = max(round(current / fingers / per_um / searchmod.STEP_UM) * searchmod.STEP_UM,
                             amp.MIN_FINGER_UM)
            if finger > max_finger_um + 1e-9:
                return None
            width = round(finger * fingers, 6)
        else:
            found = searchmod.sized(table, kind, length, gm_id, current, max_finger_um)
            if found is None:
                return None
            fingers, width = found
        design.devices[name] = amp.Device(name, kind, role, drain, gate, source, bulk, branch, width, length,
                                          fingers)
        design.gm_id[role] = gm_id
    design.devices = {row[0]: design.devices[row[0]] for row in topology.devices}
    return design


# ------------------------------------------------------------------------------
# spread of VRET from mismatch
# ------------------------------------------------------------------------------
def vret_sigma(design, op, coefficients):
    """One sigma of VRET - VREFW from the Pelgrom mismatch of every device that sets it.

    Each device's VT and mobility mismatch is carried to the servo's input
    (pair, mirror, and the gate stage through the first stage's gain) or to
    the follower's VGS (follower and shunt against their replicas). The
    bias devices set MS and MRS alike, so they are left out. coefficients
    maps nmos and pmos to the kit's (A of VT, A of mobility).
    """
    devices = op["devices"]

    def value(name, key):
        return devices[name][key]

    gm1 = value("M1A", "gm")
    gain = gm1 / (value("M1A", "gds") + value("M3A", "gds"))
    follower = value("MF", "gm") / value("MF", "current")
    factors = {
        "M1A": (1.0, 1 / (gm1 / value("M1A", "current"))),
        "M1B": (1.0, 1 / (gm1 / value("M1B", "current"))),
        "M3A": (value("M3A", "gm") / gm1, value("M3A", "current") / gm1),
        "M3B": (value("M3B", "gm") / gm1, value("M3B", "current") / gm1),
        "MG": (1 / gain, value("MG", "current") / value("MG", "gm") / gain),
        "MGP": (value("MGP", "gm") / value("MG", "gm") / gain, value("MGP", "current") / value("MG", "gm") / gain),
        "MF": (1.0, 1 / follower),
        "MR": (1.0, 1 / follower),
        "MS": (value("MS", "gm") / value("MF", "gm"), value("MS", "current") / value("MF", "gm")),
        "MRS": (value("MRS", "gm") / value("MR", "gm"), value("MRS", "current") / value("MR", "gm")),
    }
    total = 0.0
    for name, (threshold, mobility) in factors.items():
        device = design.devices[name]
        a_vt, a_beta = coefficients[device.kind]
        area = math.sqrt(device.w_um * device.l_um)
        total += (threshold * a_vt / area) ** 2 + (mobility * a_beta / area) ** 2
    return math.sqrt(total)


# ------------------------------------------------------------------------------
# the write path after a step, large-signal
# ------------------------------------------------------------------------------
def times(blank, steps):
    """Time points from the sampling edge (-blank) to END_NS after the track start."""
    fine_ns, coarse_ns = steps
    fine = np.arange(-blank * 1e9, FINE_UNTIL_NS, fine_ns)
    coarse = np.arange(FINE_UNTIL_NS, END_NS + coarse_ns / 2, coarse_ns)
    return np.concatenate([fine, coarse]) * 1e-9


def input_level(moment, old, new, blank):
    """VIN: the old level until the sampling edge, then the new one after a 100 ps edge."""
    done = min(max((moment + blank) / EDGE_S, 0.0), 1.0)
    return old + (new - old) * done


EDGE_S = 100e-12


class WritePath:
    """Both followers and the tracking cell as one nonlinear network.

    Every device follows the table at every step. The capacitances are the
    devices' at their operating points, the Miller, gate and decoupling
    capacitors, the buses and the cell. S1 and S2 close at the track start.
    Without a follower (ret None) the return bus is an ideal source at
    ideal_v.
    """

    def __init__(self, write, write_op, ret, ret_op, table, cell, mim, ron1, evaluator=dcop.GridDevices,
                 ideal_v=None):
        blocks = [write] + ([ret] if ret is not None else [])
        devices = [device for block in blocks for device in block.devices.values()]
        self.evaluator = evaluator(table, devices)
        self.write = dcop.Circuit(write.topology, list(write.devices.values()), None, write.cc_f, write.caps)
        self.ret = None if ret is None else dcop.Circuit(ret.topology, list(ret.devices.values()), None,
                                                         ret.cc_f, ret.caps)
        self.count = len(write.devices)
        self.ideal_v = ideal_v
        nodes = [f"W.{node}" for node in self.write.nodes] + \
            ([f"R.{node}" for node in self.ret.nodes] if ret is not None else ["R.OUT"]) + ["SIG", "REF"]
        alias = {"W.INP": network.GROUND, "W.INN": f"W.{write.feedback}"}
        if ret is not None:
            alias.update({"R.INP": network.GROUND, "R.INN": f"R.{ret.feedback}"})
        net = network.Network(nodes, alias)
        amp.stamp_block(net, write, write_op, "W.", mim)
        if ret is not None:
            amp.stamp_block(net, ret, ret_op, "R.", mim)
        net.capacitance("W.OUT", network.GROUND, cell["write_bus_f"])
        net.capacitance("R.OUT", network.GROUND, cell["return_bus_f"])
        net.capacitance("SIG", "REF", cell["cs_f"])
        net.capacitance("SIG", network.GROUND, cell["plate_sig_f"])
        net.capacitance("REF", network.GROUND, cell["plate_ref_f"])
        switches = network.Network(nodes)
        switches.conductance("W.OUT", "SIG", 1 / ron1)
        switches.conductance("REF", "R.OUT", 1 / cell["s2_ohm"])
        self.c, self.switches = net.c, switches.g
        self.index = net.index
        self.split = len(self.write.nodes)
        self.size = self.split + (len(self.ret.nodes) if ret is not None else 1)

        # both blocks' devices on one vector: the nodes, then VDD, VSS, VIN and VRET
        total = len(nodes)
        self.length = total + 4
        fixed = {"VDD": total, "VSS": total + 1}
        ends = {"drain": [], "gate": [], "source": [], "bulk": []}
        for circuit, offset, source in ((self.write, 0, total + 2), (self.ret, self.split, total + 3)):
            if circuit is None:
                continue
            inputs = len(circuit.nodes) + 2
            for name in ends:
                ends[name] += [offset + place if place < len(circuit.nodes) else
                               (source if place == inputs else total + place - len(circuit.nodes))
                               for place in getattr(circuit, name)]
        for name, places in ends.items():
            setattr(self, name, np.array(places, dtype=int))
        self.sign = np.concatenate([circuit.sign for circuit in (self.write, self.ret) if circuit is not None])
        self.injection = np.zeros(self.size)
        self.injection[:self.split] = self.write.injection
        if self.ret is not None:
            self.injection[self.split:] = self.ret.injection
        self.rows = np.concatenate([terminal for terminal in (self.drain, self.source) for _ in range(4)]) * self.length
        self.volts = np.empty(self.length)

    def residual(self, state, vin, vret, vdd, joined):
        """Current leaving every node through devices and switches, and its Jacobian.

        Both blocks' devices are evaluated in one call.
        """
        split, size = self.split, self.size
        volts = self.volts
        volts[:-4] = state
        volts[-4:] = vdd, 0.0, vin, vret
        vgs, vds, vsb, turned = dcop.terminals(self, volts)
        slopes = getattr(self.evaluator, "newton", None)
        values = slopes(vgs, vds, vsb) if slopes else self.evaluator.evaluate(vgs, vds, vsb)
        matrix = self.switches.copy() if joined else np.zeros_like(self.switches)
        flow = matrix @ state
        if self.ret is None:
            # the ideal source holds the return bus through a conductance of 1 S
            flow[split] += state[split] - self.ideal_v
            matrix[split, split] += 1.0
        out, jacobian = dcop.assemble(self, values, turned, size, self.length)
        flow[:size] += out
        matrix[:size, :size] += jacobian
        return flow, matrix


def ideal_step(write, write_rest, table, cell, vret, old, new, blank, vdd, steps=SCREEN_STEPS,
               evaluator=dcop.GridDevices):
    """Time points and cell error of the write path with an ideal return bus at vret."""
    track, errors, _ = _path_run(write, write_rest, None, None, table, cell, vret, old, new, blank, vdd, steps,
                                 evaluator, vret)
    return track, errors


def path_step(write, write_rest, ret, ret_op, table, cell, vret, old, new, blank, vdd, steps=SCREEN_STEPS,
              evaluator=dcop.GridDevices, ideal=None):
    """Cell error from the track start after a step of VIN, and the error with an ideal return bus.

    write_rest holds the write amplifier's operating points at the old and
    the new level, ret_op the follower's. The cell holds the old level until
    S1 and S2 close at the track start. The return bus's share is what it
    adds to the largest error from the end of the track on; ideal, from
    ideal_step on the same steps, saves its run. Backward Euler with Newton.
    """
    rest = ret_op["node"]["OUT"]
    track, errors, lowest = _path_run(write, write_rest, ret, ret_op, table, cell, vret, old, new, blank, vdd,
                                      steps, evaluator, rest)
    if ideal is None:
        ideal = ideal_step(write, write_rest, table, cell, vret, old, new, blank, vdd, steps, evaluator)
    if len(ideal[0]) != len(track) or not np.allclose(ideal[0], track, rtol=0, atol=1e-15):
        raise FollowerError("the ideal return bus's run has other time points than the follower's")
    ideal = ideal[1]
    after = track >= TIMES_NS[-1] * 1e-9 - 1e-15
    envelope, ideal_envelope = float(np.abs(errors[after]).max()), float(np.abs(ideal[after]).max())
    return {
        "error_v": {moment: float(np.interp(moment * 1e-9, track, errors)) for moment in TIMES_NS},
        "ideal_error_v": {moment: float(np.interp(moment * 1e-9, track, ideal)) for moment in TIMES_NS},
        "envelope_v": envelope,
        "ideal_envelope_v": ideal_envelope,
        "share_v": envelope - ideal_envelope,
        "lowest_v": float(lowest),
    }


def _path_run(write, write_rest, ret, ret_op, table, cell, vret, old, new, blank, vdd, steps, evaluator, rest):
    """Time points of the track, the cell's error at each, and the lowest return bus."""
    levels, ohms = cell["s1_curve"]
    ron1 = float(np.interp(new, levels, ohms))
    path = WritePath(write, write_rest[new], ret, ret_op, table, cell, cell["mim_scale"], ron1, evaluator,
                     ideal_v=rest)
    start = write_rest[old]["node"]
    follower = [ret_op["node"][node] for node in path.ret.nodes] if ret is not None else [rest]
    state = np.array([start[node] for node in path.write.nodes] + follower + [old, rest])
    sig, ref, bus = path.index["SIG"], path.index["REF"], path.index["R.OUT"]
    target = write_rest[new]["node"]["OUT"] - rest
    grid = times(blank, steps)
    errors, track = [], []
    lowest = state[bus]
    rates = {}
    for index in range(1, len(grid)):
        moment, step = grid[index], grid[index] - grid[index - 1]
        joined = moment > 1e-15
        vin = input_level(moment, old, new, blank)
        previous = state.copy()
        if index > 1:
            # the last step's change predicts this one's
            state = state + (state - before) * min(step / (grid[index - 1] - grid[index - 2]), 1.0)
        before = previous
        if step not in rates:
            rates[step] = path.c / step
        for _ in range(NEWTON_STEPS):
            flow, matrix = path.residual(state, vin, vret, vdd, joined)
            residual = path.c @ (state - previous) / step + flow
            move = np.linalg.solve(rates[step] + matrix, -residual)
            state = state + np.minimum(np.maximum(move, -0.1), 0.1)
            if np.max(np.abs(move)) < NEWTON_V:
                break
        else:
            raise FollowerError(f"the write path's model found no step at {moment * 1e9:.2f} ns")
        if moment >= -1e-15:
            track.append(moment)
            errors.append(state[sig] - state[ref] - target)
            lowest = min(lowest, state[bus])
    return np.array(track), np.array(errors), lowest


# ------------------------------------------------------------------------------
# the search
# ------------------------------------------------------------------------------
class FollowerSearch(searchmod.Search):
    """Coordinate descent over the follower's currents, ratio, capacitors and roles."""

    refusals = REFUSALS
    starts = STARTS
    jumps = JUMPS
    candidates = {topologies.FOLLOWER.name: topologies.FOLLOWER}

    def summary(self, outcome):
        return summary(outcome)

    def levels(self):
        """The follower's one input level, VREFW."""
        return (self.problem.vret,)

    def variables(self, topology):
        rows = [(f"current:{name}", CURRENTS_UA[name]) for name in topology.currents]
        rows.append(("ratio", RATIOS))
        rows.append(("cc_pf", CC_PF))
        rows += [(f"cap:{name}", options) for name, options in CAPS_PF.items()]
        for role in topology.roles:
            rows.append((f"gm_id:{role}", searchmod.GM_ID))
            rows.append((f"l_um:{role}", searchmod.LENGTHS_UM))
        return rows

    @staticmethod
    def params(topology, choice):
        currents = tuple((name, choice[f"current:{name}"]) for name in topology.currents)
        roles = tuple((role, choice[f"gm_id:{role}"], choice[f"l_um:{role}"]) for role in topology.roles)
        return Params(currents, roles, choice["ratio"], choice["cap:cg"], choice["cap:cd"], choice["cc_pf"])

    def _evaluate(self, topology, params, bar=None):
        problem = self.problem
        refusals = self.refusals
        design = build(topology, params, problem.tables["tt"], problem.max_finger_um)
        if design is None:
            return searchmod.Outcome(params, 0, searchmod.HARD["sizing"], "sizing")
        fingers = searchmod.fingers_of(design)
        figures = {"fingers": fingers}
        excess = {"finger budget": max(fingers - problem.max_fingers, 0) / problem.max_fingers}

        def refused(reason, score):
            missed = [name for name in refusals if excess.get(name, 0.0) > 0]
            reason = missed[0] if missed else reason
            return searchmod.Outcome(params, refusals.index(reason), score, reason, design, figures)

        def beaten():
            """A partial outcome where the design is refused already and cannot come below the bar."""
            missed = [name for name in refusals if excess.get(name, 0.0) > 0]
            if bar is None or not missed or 1.0 + sum(excess.values()) < bar:
                return None
            return searchmod.Outcome(params, refusals.index(missed[0]), 1.0 + sum(excess.values()), missed[0],
                                     design, figures, partial=True)

        if beaten():
            return beaten()
        try:
            ops = self.operating_points(design)
        except dcop.OperatingPointError:
            return refused("operating point", searchmod.HARD["operating point"] + excess["finger budget"])

        worst, short = searchmod.least_margin(topology, design, ops, problem.vret)
        figures["least_margin"] = {"margin_mv": worst[0] * 1e3, "device": worst[1], "corner": worst[2]}
        excess["margin rule"] = short / searchmod.MARGIN_V

        supplies = {corner: dcop.supply_current(topology, ops[(corner, problem.vret)]) for corner in CORNERS}
        heaviest = max(supplies, key=supplies.get)
        figures["supply_ua"] = supplies[heaviest] * 1e6
        figures["supply_at"] = heaviest
        excess["current budget"] = max(supplies[heaviest] / problem.supply_a - 1, 0.0)

        offsets = {corner: ops[(corner, problem.vret)]["node"]["OUT"] - problem.vret for corner in CORNERS}
        farthest = max(offsets, key=lambda corner: abs(offsets[corner]))
        sigma = vret_sigma(design, ops[("tt", problem.vret)], problem.mismatch)
        figures["vret_mv"] = offsets[farthest] * 1e3
        figures["vret_at"] = farthest
        figures["vret_sigma_mv"] = sigma * 1e3
        excess["vret"] = max(abs(offsets[farthest]) / problem.vret_v - 1, 0.0)
        if beaten():
            return beaten()

        margins = {}
        for corner in STEP_CORNERS:
            for case in ("closed", "open"):
                try:
                    margins[(corner, case)] = searchmod.loop_margin(design, ops[(corner, problem.vret)],
                                                                    problem.loads[corner][case])
                except loopgain.LoopGainError:
                    return refused("phase margin", searchmod.HARD["phase margin"] + sum(excess.values()))
        least = min(margins, key=lambda key: margins[key].pm_deg)
        figures["pm_deg"] = margins[least].pm_deg
        figures["pm_at"] = "/".join(least)
        figures["ugf_mhz"] = min(margin.ugf_hz for margin in margins.values()) / 1e6
        excess["phase margin"] = max(problem.pm_deg - figures["pm_deg"], 0.0) / problem.pm_deg

        # The screen runs only for a design that meets every other constraint
        # or misses them by at most NEAR together, and stops at the first
        # corner and direction that misses. Any other design scores as if it
        # missed settling tenfold, so that the descent never prefers a design
        # far over a budget to one that meets it.
        missed = [name for name in refusals if excess.get(name, 0.0) > 0]
        if sum(excess.values()) > NEAR:
            excess["settling"] = UNSCREENED
            return searchmod.Outcome(params, refusals.index(missed[0]), 1.0 + sum(excess.values()), missed[0],
                                     design, figures)
        if beaten():
            return beaten()
        if self.postponed(bar, excess, supplies[heaviest]):
            return searchmod.Outcome(params, len(refusals), supplies[heaviest] / problem.supply_a, None, design,
                                     figures, partial=True)
        steps = {}
        for corner in ("ss", "tt", "ff"):
            for direction in DIRECTIONS:
                new, old = (problem.high, problem.low) if direction == "up" else (problem.low, problem.high)
                try:
                    steps[(corner, direction)] = path_step(
                        problem.write, problem.write_rest[corner], design, ops[(corner, problem.vret)],
                        problem.tables[corner], problem.cells[corner], problem.vret, old, new, problem.blank_s,
                        problem.vdd, ideal=problem.ideal[(corner, direction)])
                except (FollowerError, np.linalg.LinAlgError):
                    return refused("settling", 1.0 + searchmod.HARD["phase margin"] + sum(excess.values()))
                if steps[(corner, direction)]["share_v"] > problem.settle_v:
                    break
            else:
                continue
            break
        slowest = max(steps, key=lambda key: steps[key]["share_v"])
        figures["settle_mv"] = steps[slowest]["share_v"] * 1e3
        figures["settle_at"] = "/".join(slowest)
        figures["path_settle_mv"] = max(step["envelope_v"] for step in steps.values()) * 1e3
        figures["lowest_v"] = min(step["lowest_v"] for step in steps.values())
        excess["settling"] = max(math.log10(max(steps[slowest]["share_v"], 1e-12) / problem.settle_v), 0.0)
        missed = [name for name in refusals if excess.get(name, 0.0) > 0]
        if missed:
            return searchmod.Outcome(params, refusals.index(missed[0]), 1.0 + sum(excess.values()), missed[0],
                                     design, figures)
        return searchmod.Outcome(params, len(refusals), supplies[heaviest] / problem.supply_a, None, design,
                                 figures)


def summary(outcome):
    """Entry of an outcome in sizes.json."""
    params = outcome.params
    return {
        "refused_by": outcome.refused_by,
        "currents_ua": dict(params.currents),
        "ratio": params.ratio,
        "cc_pf": params.cc_pf,
        "cg_pf": params.cg_pf,
        "cd_pf": params.cd_pf,
        "roles": {role: {"gm_id": gm_id, "l_um": length} for role, gm_id, length in params.roles},
        "figures": outcome.figures,
    }


def run(problem, evaluator=dcop.GridDevices, fallbacks=1):
    """Best design of the follower, the refusal counts, and the ranked designs."""
    record, outcomes, ranked = searchmod.run(problem, evaluator=evaluator, kind=FollowerSearch, fallbacks=fallbacks)
    return record, outcomes[topologies.FOLLOWER.name], ranked
