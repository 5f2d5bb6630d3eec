# ------------------------------------------------------------------------------
# dcop.py: operating point of a follower from the gm/ID tables
# ------------------------------------------------------------------------------
import math

import numpy as np

from . import ToolError
from .topology import IB_A

# quantities kept at the operating point of each device
FIELDS = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cgb", "cdd", "cdg", "vdss")
NEWTON = ("id", "gm", "gds", "gmb")

# a steady state leaves less than this current at any node
RESIDUAL_A = 1e-11
MAX_STEPS = 200

# a gate held by a grounded capacitor settles slowly in the pseudo-transient
GROUNDED_STEPS = 4 * MAX_STEPS
MAX_MOVE_V = 0.1

# Far from the solution the search follows a transient, with a small
# capacitance on every node, the compensation capacitors and a load, so
# that the follower's loop settles as it does in the circuit.
PSEUDO_F = 0.1e-12
LOAD_F = 2e-12


class OperatingPointError(ToolError):
    pass


# ------------------------------------------------------------------------------
# device evaluation
# ------------------------------------------------------------------------------
class GridDevices:
    """Quantities of many devices at once, from the grid points of a table.

    L must lie on the table's grid. The finger width is interpolated between
    its two grid neighbours on log width, and VSB, VDS and VGS trilinearly,
    the current on its logarithm. The finger count's overlaps and junctions
    are left out, which the lookups of the final check restore.
    """

    def __init__(self, table, devices):
        self.table = table
        grid = table.grid
        self.count = len(devices)
        self.vsb_axis, self.vds_axis, self.vgs_axis = grid["vsb"], grid["vds"], grid["vgs"]
        self.width = np.array([device.w_um for device in devices])
        log_wf = np.log(grid["wf_um"])
        lengths, lows, shares = [], [], []
        for device in devices:
            matches = np.nonzero(np.isclose(grid["l_um"], device.l_um, rtol=0, atol=1e-9))[0]
            if matches.size == 0:
                raise OperatingPointError(f"{device.name}: L = {device.l_um:g} um is not on the table's grid")
            finger = device.w_um / device.fingers
            place = round(float(np.clip(np.interp(math.log(finger), log_wf, np.arange(len(log_wf))),
                                        0, len(log_wf) - 1)), 4)
            low = min(int(place), len(log_wf) - 2)
            lengths.append(int(matches[0]))
            lows.append(low)
            shares.append(place - low)
        self.share = np.array(shares)[:, None]

        # flat index of each device's plane of the narrower finger, and the step to the wider one
        self.plane = len(self.vsb_axis) * len(self.vds_axis) * len(self.vgs_axis)
        self.origin = (np.array(lengths) * len(log_wf) + np.array(lows)) * self.plane
        kinds = np.array([device.kind for device in devices])
        self.groups = [(kind, np.nonzero(kinds == kind)[0]) for kind in ("nmos", "pmos") if np.any(kinds == kind)]

    @staticmethod
    def _place(axis, values):
        index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
        share = np.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
        return index, share

    def evaluate(self, vgs, vds, vsb, quantities=NEWTON):
        """Quantities of every device, whole-device values, at magnitudes vgs, vds and vsb."""
        vds = np.clip(vds, 0.0, self.vds_axis[-1])
        first = self.vds_axis[1]
        low_vds = vds < first
        ib, sb = self._place(self.vsb_axis, np.clip(vsb, 0.0, self.vsb_axis[-1]))
        idd, sd = self._place(self.vds_axis, np.where(low_vds, first, vds))
        ig, sg = self._place(self.vgs_axis, np.clip(vgs, 0.0, self.vgs_axis[-1]))

        # the eight neighbours of every device on both finger widths, in one gather each
        nds, ngs = len(self.vds_axis), len(self.vgs_axis)
        offsets = np.array([(db * nds + dd) * ngs + dg for db in (0, 1) for dd in (0, 1) for dg in (0, 1)])
        weights = np.stack([wb * wd * wg for wb in (1 - sb, sb) for wd in (1 - sd, sd) for wg in (1 - sg, sg)], axis=1)
        where = (self.origin + (ib * nds + idd) * ngs + ig)[:, None] + offsets[None, :]
        found = {}
        for quantity in quantities:
            narrow, wide = np.empty(where.shape), np.empty(where.shape)
            for kind, lanes in self.groups:
                flat = self.table.arrays[(kind, quantity)].reshape(-1)
                narrow[lanes], wide[lanes] = flat[where[lanes]], flat[where[lanes] + self.plane]
            points = narrow * (1 - self.share) + wide * self.share
            if quantity == "id":
                # the current of the first VDS point sets the line to VDS = 0
                points = np.log(np.maximum(points, 1e-30))
            value = np.sum(points * weights, axis=1)
            if quantity == "id":
                value = np.exp(value) * np.where(low_vds, vds / first, 1.0)
            elif quantity in ("gm", "gmb"):
                value = value * np.where(low_vds, vds / first, 1.0)
            found[quantity] = value if quantity == "vdss" else value * self.width
        return found


class LookupDevices:
    """The same quantities from the table's own lookups at each device's size."""

    def __init__(self, table, devices):
        self.table = table
        self.devices = devices
        self.count = len(devices)

    def evaluate(self, vgs, vds, vsb, quantities=NEWTON):
        found = {quantity: np.zeros(self.count) for quantity in quantities}
        for position, device in enumerate(self.devices):
            point = self.table.lookup(device.kind, device.w_um, device.l_um, min(max(vgs[position], 0.0), 1.2),
                                      min(max(vds[position], 0.0), 1.2), min(max(vsb[position], 0.0), 1.2),
                                      device.fingers, quantities=quantities)
            for quantity in quantities:
                found[quantity][position] = point[quantity]
        return found


# ------------------------------------------------------------------------------
# the steady state
# ------------------------------------------------------------------------------
class Circuit:
    """Nodal equations of a follower: INN tied to the feedback node, INP held at the input."""

    def __init__(self, topology, devices, evaluator, cc_f=0.0, caps=None):
        self.topology = topology
        self.devices = devices
        self.nodes = list(topology.nodes)
        self.index = {node: position for position, node in enumerate(self.nodes)}
        self.evaluator = evaluator
        self.max_steps = GROUNDED_STEPS if topology.grounded else MAX_STEPS
        size = len(self.nodes)

        def position(node):
            node = topology.feedback if node == "INN" else node
            if node in self.index:
                return self.index[node]
            return {"VDD": size, "VSS": size + 1, "INP": size + 2}[node]
        self.drain = np.array([position(device.drain) for device in devices])
        self.gate = np.array([position(device.gate) for device in devices])
        self.source = np.array([position(device.source) for device in devices])
        self.bulk = np.array([position(device.bulk) for device in devices])
        self.sign = np.array([1.0 if device.kind == "nmos" else -1.0 for device in devices])
        self.injection = np.zeros(size)
        if "IB" in self.index:
            self.injection[self.index["IB"]] = IB_A

        self.capacitance = PSEUDO_F * np.eye(size)
        out = self.index["OUT"]
        self.capacitance[out, out] += LOAD_F
        other = self.index[topology.compensation_node]
        for _, node, share in topology.miller:
            where = self.index[node]
            for row, column, sign in ((where, where, 1), (other, other, 1), (where, other, -1), (other, where, -1)):
                self.capacitance[row, column] += sign * share * cc_f
        for _, node, variable in topology.grounded:
            self.capacitance[self.index[node], self.index[node]] += (caps or {}).get(variable, 0.0)

    def voltages(self, state, vin, vdd):
        return np.concatenate([state, [vdd, 0.0, vin]])

    def terminals(self, volts):
        """Magnitudes of every device, with drain and source swapped where VDS turns."""
        drain, source = volts[self.drain], volts[self.source]
        turned = self.sign * (drain - source) < 0
        high = np.where(turned, source, drain)
        low = np.where(turned, drain, source)
        vgs = self.sign * (volts[self.gate] - low)
        vds = self.sign * (high - low)
        vsb = self.sign * (low - volts[self.bulk])
        return vgs, vds, vsb, turned

    def residual(self, state, vin, vdd, jacobian=True):
        volts = self.voltages(state, vin, vdd)
        vgs, vds, vsb, turned = self.terminals(volts)
        values = self.evaluator.evaluate(vgs, vds, vsb)
        return self.assemble(values, turned, jacobian)

    def assemble(self, values, turned, jacobian=True):
        """Current leaving every node through the devices, and its Jacobian, from their values."""
        flow = np.where(turned, -1.0, 1.0) * self.sign * values["id"]
        size = len(self.nodes)
        length = size + 3
        out = np.bincount(self.drain, flow, length) - np.bincount(self.source, flow, length)
        out = out[:size] - self.injection
        if not jacobian:
            return out, None

        # with the ends turned, the source of the equations is the drain
        gm, gds, gmb = values["gm"], values["gds"], values["gmb"]
        low = np.where(turned, self.drain, self.source)
        high = np.where(turned, self.source, self.drain)
        direction = np.where(turned, -1.0, 1.0)
        matrix = np.zeros((length, length))
        for terminal, sign in ((self.drain, 1.0), (self.source, -1.0)):
            weight = sign * direction
            np.add.at(matrix, (terminal, self.gate), weight * gm)
            np.add.at(matrix, (terminal, high), weight * gds)
            np.add.at(matrix, (terminal, low), weight * (-gm - gds - gmb))
            np.add.at(matrix, (terminal, self.bulk), weight * gmb)
        return out, matrix[:size, :size]

    def guess(self, vin, vdd):
        """Start of the search: each node at a level typical of its kind of device."""
        state = np.full(len(self.nodes), vdd / 2)
        for node, position in self.index.items():
            kinds = {device.kind for device in self.devices if node in (device.drain, device.gate)}
            if node == "OUT":
                state[position] = vin
            elif node == "TAIL":
                state[position] = min(vin + 0.45, vdd - 0.1)
            elif kinds == {"nmos"}:
                state[position] = 0.4
            elif kinds == {"pmos"}:
                state[position] = vdd - 0.4
        return state

    def solve(self, vin, vdd, start=None):
        """Steady state by Newton from a start near it, else by a pseudo-transient from the guess."""
        if start is not None:
            try:
                return self._solve(vin, vdd, start)
            except OperatingPointError:
                pass
        return self._solve(vin, vdd, None)

    def _solve(self, vin, vdd, start):
        state = self.guess(vin, vdd) if start is None else np.array(start, dtype=float)

        # the time step of the pseudo-transient follows the fall of the residual
        step = 1e-10 if start is None else 1e-3
        previous = None
        for _ in range(self.max_steps):
            out, matrix = self.residual(state, vin, vdd)
            norm = float(np.linalg.norm(out))
            if not math.isfinite(norm):
                break
            if float(np.max(np.abs(out))) < RESIDUAL_A:
                return state
            if previous is not None:
                step = min(max(step * min(previous / norm, 4.0), 1e-12), 1.0)
            previous = norm
            system = -matrix - self.capacitance / step
            try:
                move = np.linalg.solve(system, out)
            except np.linalg.LinAlgError:
                move = np.linalg.lstsq(system, out, rcond=None)[0]
            state = np.clip(state + np.clip(move, -MAX_MOVE_V, MAX_MOVE_V), -0.2, vdd + 0.2)
        raise OperatingPointError(f"{self.topology.name}: no operating point at {vin:.3f} V "
                                  f"(table {self.evaluator.table.corner})")

    def point(self, state, vin, vdd):
        """Operating point of every device, in the form of the small-signal network."""
        volts = self.voltages(state, vin, vdd)
        vgs, vds, vsb, _ = self.terminals(volts)
        values = self.evaluator.evaluate(vgs, vds, vsb, FIELDS)
        node = {name: float(volts[position]) for name, position in self.index.items()}
        node.update({"VDD": vdd, "VSS": 0.0, "INP": vin, "INN": node[self.topology.feedback]})
        devices = {}
        for position, device in enumerate(self.devices):
            entry = {key: float(values[key][position]) for key in FIELDS}
            entry.update({"current": entry.pop("id"), "vgs": float(vgs[position]), "vds": float(vds[position]),
                          "vsb": float(vsb[position]), "vdsat": entry["vdss"],
                          "margin": float(vds[position]) - entry["vdss"]})
            devices[device.name] = entry
        return {"node": node, "devices": devices}


def supply_current(topology, op, ib_a=IB_A):
    """Current from VDD: the devices whose source or drain sits on it, and the current into IB."""
    return ib_a + sum(op["devices"][row[0]]["current"] for row in topology.devices if "VDD" in (row[3], row[5]))


def operating_point(design, table, vin, vdd, evaluator=LookupDevices, start=None):
    """Operating point of a searched design at one input level."""
    devices = list(design.devices.values())
    if start is None and evaluator is not GridDevices:
        # the grid's solution starts the lookups' Newton near its end
        start = Circuit(design.topology, devices, GridDevices(table, devices), design.cc_f,
                        design.caps).solve(vin, vdd)
    circuit = Circuit(design.topology, devices, evaluator(table, devices), design.cc_f, design.caps)
    return circuit.point(circuit.solve(vin, vdd, start), vin, vdd)
