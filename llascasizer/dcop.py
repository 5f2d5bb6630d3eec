# ------------------------------------------------------------------------------
# dcop.py: operating point of a follower from the gm/ID tables
# ------------------------------------------------------------------------------
import math
import weakref

import numpy as np

from . import ToolError
from .topology import IB_A

# quantities kept at the operating point of each device, and those that margins and currents need
FIELDS = ("id", "gm", "gds", "gmb", "cgg", "cgd", "cgb", "cdd", "cdg", "vdss")
MARGINS = ("id", "vdss")
NEWTON = ("id", "gm", "gds", "gmb")

# a steady state leaves less than this current at any node
RESIDUAL_A = 1e-11
MAX_STEPS = 200

# a gate held by a grounded capacitor settles slowly in the pseudo-transient
GROUNDED_STEPS = 4 * MAX_STEPS

# Below this residual the steps are Newton's own. The pseudo-transient's
# step shrinks whenever the residual rises, and near the solution, where a
# device may sit on a grid line of the table, it shrank for good and left
# the residual above RESIDUAL_A until the steps ran out.
NEAR_A = 1e-8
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
        axes = (self.vsb_axis, self.vds_axis, self.vgs_axis)
        self.points = np.concatenate(axes)
        self.spans = np.concatenate([np.append(np.diff(axis), 1.0) for axis in axes])
        self.rates = 1 / self.spans
        self.cells = np.stack((self.points, self.spans, self.rates))
        self.start = np.cumsum([0] + [len(axis) for axis in axes[:-1]])[:, None]
        self.last = np.array([len(axis) - 2 for axis in axes])[:, None]
        self.floors = np.array([0.0, self.vds_axis[1], 0.0])[:, None]
        self.strides = np.array([len(self.vds_axis) * len(self.vgs_axis), len(self.vgs_axis), 1], dtype=np.intp)
        self.tops = np.array([axis[-1] for axis in axes])[:, None]

        # factor rows of the weights (value or derivative) for the weights and their three derivatives
        self.picks = np.array([[0, 0, 0], [1, 0, 0], [0, 1, 0], [0, 0, 1]])
        self.axis_rows = np.array([0, 1, 2])[None, :]
        self.width = np.array([device.w_um for device in devices])
        log_wf = np.log(grid["wf_um"])
        matches = np.abs(grid["l_um"][None, :] - np.array([device.l_um for device in devices])[:, None]) <= 1e-9
        for device, found in zip(devices, matches):
            if not found.any():
                raise OperatingPointError(f"{device.name}: L = {device.l_um:g} um is not on the table's grid")
        lengths = np.argmax(matches, axis=1) if devices else np.zeros(0, dtype=int)
        logs = [math.log(device.w_um / device.fingers) for device in devices]
        places = np.minimum(np.maximum(np.interp(logs, log_wf, np.arange(len(log_wf))), 0), len(log_wf) - 1)
        places = np.array([round(float(place), 4) for place in places])
        lows = np.minimum(places.astype(int), len(log_wf) - 2)
        self.share = (places - lows)[:, None]
        self.keep = 1 - self.share

        # flat index of each device's plane of the narrower finger, and the step to the wider one
        self.plane = len(self.vsb_axis) * len(self.vds_axis) * len(self.vgs_axis)
        self.origin = (np.array(lengths) * len(log_wf) + np.array(lows)) * self.plane
        kinds = np.array([device.kind for device in devices])
        self.groups = [(kind, np.nonzero(kinds == kind)[0]) for kind in ("nmos", "pmos") if np.any(kinds == kind)]
        nds, ngs = len(self.vds_axis), len(self.vgs_axis)
        self.offsets = np.array([(db * nds + dd) * ngs + dg for db in (0, 1) for dd in (0, 1) for dg in (0, 1)])

        # the same origins in the stack of both kinds that the Newton quantities are read from
        kind_size = len(grid["l_um"]) * len(log_wf) * self.plane
        self.stacked_origin = self.origin + np.array([KINDS.index(kind) for kind in kinds], dtype=int) * kind_size

    def on(self, table):
        """The same devices on another table of the same grid."""
        if not all(np.array_equal(self.table.grid[axis], table.grid[axis])
                   for axis in ("l_um", "wf_um", "vsb", "vds", "vgs")):
            raise OperatingPointError(f"tables {self.table.corner} and {table.corner} differ in their grids")
        twin = object.__new__(type(self))
        twin.__dict__.update(self.__dict__)
        twin.table = table
        return twin

    def subset(self, positions):
        """The evaluator of some of the devices, with their own interpolation."""
        part = object.__new__(type(self))
        part.__dict__.update(self.__dict__)
        positions = np.asarray(positions, dtype=int)
        part.count = len(positions)
        part.width, part.share, part.keep = self.width[positions], self.share[positions], self.keep[positions]
        part.origin, part.stacked_origin = self.origin[positions], self.stacked_origin[positions]
        kinds = np.empty(self.count, dtype=object)
        for kind, lanes in self.groups:
            kinds[lanes] = kind
        kinds = kinds[positions]
        part.groups = [(kind, np.nonzero(kinds == kind)[0]) for kind in ("nmos", "pmos") if np.any(kinds == kind)]
        return part

    @staticmethod
    def _place(axis, values):
        index = np.clip(np.searchsorted(axis, values, side="right") - 1, 0, len(axis) - 2)
        share = np.clip((values - axis[index]) / (axis[index + 1] - axis[index]), 0.0, 1.0)
        return index, share

    def _weights(self, vgs, vds, vsb, slopes=False):
        """Flat index of the eight neighbours of every device, their weights, and the VDS below the grid.

        With slopes, also the weights' derivatives in VSB, VDS and VGS, zero
        where a voltage lies beyond its axis and is held at the end. Below
        the first VDS point the table's value there is taken.
        """
        given = np.array((vsb, vds, vgs), dtype=float)
        low_vds = given[1] < self.floors[1, 0]
        values = np.minimum(np.maximum(given, self.floors), self.tops)

        # the three axes side by side, so that each step runs once for all of them; a value held
        # within its axis lies within its cell, so neither its cell nor its share needs more bounds
        index = np.empty((3, self.count), dtype=np.intp)
        index[0] = np.searchsorted(self.vsb_axis, values[0], side="right")
        index[1] = np.searchsorted(self.vds_axis, values[1], side="right")
        index[2] = np.searchsorted(self.vgs_axis, values[2], side="right")
        index -= 1
        np.minimum(index, self.last, out=index)
        place = index + self.start
        cells = self.cells[:, place]
        share = (values - cells[0]) / cells[1]
        factors = np.empty((2, 3, self.count, 2))
        np.subtract(1.0, share, out=factors[0, :, :, 0])
        factors[0, :, :, 1] = share
        corner = self.strides @ index
        if not slopes:
            weights = (factors[0, 0, :, :, None, None] * factors[0, 1, :, None, :, None]) * \
                factors[0, 2, :, None, None, :]
            return corner, weights.reshape(self.count, 8), low_vds, np.maximum(given[1], 0.0)

        # the weights and their derivatives, the derivative of one factor in each row after the first
        rate = np.where((given >= self.floors) & (given <= self.tops), cells[2], 0.0)
        factors[1, :, :, 1] = rate
        np.negative(rate, out=factors[1, :, :, 0])
        chosen = factors[self.picks, self.axis_rows]
        weights = (chosen[:, 0, :, :, None, None] * chosen[:, 1, :, None, :, None]) * chosen[:, 2, :, None, None, :]
        return corner, weights.reshape(4, self.count, 8), low_vds, np.maximum(given[1], 0.0)

    def _stack(self):
        return stack_of(self.table)

    def _gather(self, rows, corner):
        """Points of the eight neighbours of every device for some rows of the stack, between finger widths."""
        stack = self._stack()
        where = (rows * stack.shape[1])[:, None, None] + \
            ((self.stacked_origin + corner)[:, None] + self.offsets[None, :])[None, :, :]
        flat = stack.reshape(-1)
        return flat[where] * self.keep + flat[where + self.plane] * self.share

    def evaluate(self, vgs, vds, vsb, quantities=NEWTON):
        """Quantities of every device, whole-device values, at magnitudes vgs, vds and vsb."""
        corner, weights, low_vds, vds = self._weights(vgs, vds, vsb)
        quantities = tuple(quantities)
        points = self._gather(np.array([FIELDS.index(quantity) for quantity in quantities]), corner)
        if "id" in quantities:
            # the current of the first VDS point sets the line to VDS = 0
            current = quantities.index("id")
            points[current] = np.log(np.maximum(points[current], 1e-30))
        values = np.sum(points * weights, axis=2)
        below = np.where(low_vds, vds / self.vds_axis[1], 1.0)
        found = {}
        for position, quantity in enumerate(quantities):
            value = values[position]
            if quantity == "id":
                value = np.exp(value) * below
            elif quantity in ("gm", "gmb"):
                value = value * below
            found[quantity] = value if quantity == "vdss" else value * self.width
        return found

    def newton(self, vgs, vds, vsb):
        """Current of every device and its derivatives in VGS, VDS and VSB, as gm, gds and gmb.

        The derivatives are those of the interpolation itself, not the
        table's gm, gds and gmb, so that Newton's steps converge on the
        current of the interpolation at the rate of an exact Jacobian.
        """
        corner, weights, low_vds, vds = self._weights(vgs, vds, vsb, slopes=True)
        currents = self._stack()[0]
        where = (self.stacked_origin + corner)[:, None] + self.offsets
        points = currents[where] * self.keep + currents[where + self.plane] * self.share
        points = np.log(np.maximum(points, 1e-30))
        values = np.sum(points * weights, axis=2)
        first = self.vds_axis[1]
        rest = np.exp(values[0])
        current = rest * np.where(low_vds, vds / first, 1.0)
        gds = np.where(low_vds, rest / first, current * values[2])
        return {"id": current * self.width, "gm": current * values[3] * self.width, "gds": gds * self.width,
                "gmb": -current * values[1] * self.width}


KINDS = ("nmos", "pmos")
_stacks = weakref.WeakKeyDictionary()


def stack_of(table):
    """Every field of a table, one row each over both kinds, made once a table."""
    stack = _stacks.get(table)
    if stack is None:
        stack = np.stack([np.stack([table.arrays[(kind, quantity)] for kind in KINDS]).reshape(-1)
                          for quantity in FIELDS])
        _stacks[table] = stack
    return stack


class GridBatch(GridDevices):
    """The devices of several GridDevices side by side, for their current and its slopes alone.

    Their tables may differ, but not the VSB, VDS and VGS axes. The current
    of every table is copied once into one row, so one gather reads them all.
    """

    def __init__(self, evaluators):
        first = evaluators[0]
        for other in evaluators[1:]:
            if not all(np.array_equal(first.table.grid[axis], other.table.grid[axis])
                       for axis in ("vsb", "vds", "vgs", "wf_um", "l_um")):
                raise OperatingPointError("the tables of one batch differ in their axes")
        self.__dict__.update(first.__dict__)
        tables = []
        for evaluator in evaluators:
            if not any(evaluator.table is table for table in tables):
                tables.append(evaluator.table)
        self.tables = tables
        size = stack_of(first.table).shape[1]
        self.count = sum(evaluator.count for evaluator in evaluators)
        for name in ("width", "share", "keep", "origin"):
            setattr(self, name, np.concatenate([getattr(evaluator, name) for evaluator in evaluators]))
        self.stacked_origin = np.concatenate([
            evaluator.stacked_origin + next(position for position, table in enumerate(tables)
                                            if evaluator.table is table) * size
            for evaluator in evaluators])
        self.groups = []

    def _stack(self):
        key = tuple(id(table) for table in self.tables)
        found = _currents.get(key)
        if found is None or any(reference() is not table for reference, table in zip(found[0], self.tables)):
            found = ([weakref.ref(table) for table in self.tables],
                     np.concatenate([stack_of(table)[0] for table in self.tables])[None, :])
            _currents.clear()
            _currents[key] = found
        return found[1]

    def evaluate(self, vgs, vds, vsb, quantities=NEWTON):
        raise OperatingPointError("a batch of devices gives their current and its slopes alone")


_currents = {}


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
        self.rows = np.concatenate([terminal for terminal in (self.drain, self.source) for _ in range(4)]) * (size + 3)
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
        return terminals(self, volts)

    def residual(self, state, vin, vdd, jacobian=True):
        volts = self.voltages(state, vin, vdd)
        vgs, vds, vsb, turned = self.terminals(volts)
        slopes = getattr(self.evaluator, "newton", None)
        values = slopes(vgs, vds, vsb) if slopes else self.evaluator.evaluate(vgs, vds, vsb)
        return self.assemble(values, turned, jacobian)

    def assemble(self, values, turned, jacobian=True):
        """Current leaving every node through the devices, and its Jacobian, from their values."""
        return assemble(self, values, turned, len(self.nodes), len(self.nodes) + 3, jacobian)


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
            largest = float(np.max(np.abs(out)))
            if largest < RESIDUAL_A:
                return state
            step = next_step(step, previous, norm, largest)
            previous = norm
            system = -matrix - self.capacitance / step
            try:
                move = np.linalg.solve(system, out)
            except np.linalg.LinAlgError:
                move = np.linalg.lstsq(system, out, rcond=None)[0]
            state = np.clip(state + np.clip(move, -MAX_MOVE_V, MAX_MOVE_V), -0.2, vdd + 0.2)
        raise OperatingPointError(f"{self.topology.name}: no operating point at {vin:.3f} V "
                                  f"(table {self.evaluator.table.corner})")

    def points(self, states, levels, vdd, fields=FIELDS):
        """Operating points of several states, the devices of all evaluated in one call where the grid allows."""
        if not isinstance(self.evaluator, GridDevices) or len(states) < 2:
            return [self.point(state, vin, vdd, fields=fields) for state, vin in zip(states, levels)]
        count = len(self.devices)
        terminals = [self.terminals(self.voltages(state, vin, vdd)) for state, vin in zip(states, levels)]
        tiled = self.evaluator.subset(np.tile(np.arange(count), len(states)))
        values = tiled.evaluate(*(np.concatenate([found[position] for found in terminals]) for position in range(3)),
                                fields)
        return [self.point(state, vin, vdd, {key: value[number * count:(number + 1) * count]
                                             for key, value in values.items()}, fields)
                for number, (state, vin) in enumerate(zip(states, levels))]

    def point(self, state, vin, vdd, values=None, fields=FIELDS):
        """Operating point of every device, in the form of the small-signal network.

        fields, which must hold id and vdss, limits the quantities of each device.
        """
        volts = self.voltages(state, vin, vdd)
        vgs, vds, vsb, _ = self.terminals(volts)
        if values is None:
            values = self.evaluator.evaluate(vgs, vds, vsb, fields)
        node = {name: float(volts[position]) for name, position in self.index.items()}
        node.update({"VDD": vdd, "VSS": 0.0, "INP": vin, "INN": node[self.topology.feedback]})
        # every device's entry from one table of rows, the keys in the order of the entries before
        names = [key for key in fields if key != "id"] + ["current", "vgs", "vds", "vsb", "vdsat", "margin"]
        rows = np.array([values[key] for key in fields if key != "id"] +
                        [values["id"], vgs, vds, vsb, values["vdss"], vds - values["vdss"]]).T.tolist()
        devices = {device.name: dict(zip(names, row)) for device, row in zip(self.devices, rows)}
        return {"node": node, "devices": devices}


def terminals(ends, volts):
    """Magnitudes of the devices whose drain, gate, source, bulk and sign ends holds, turned where VDS turns."""
    drain, source = volts[ends.drain], volts[ends.source]
    turned = ends.sign * (drain - source) < 0
    high = np.where(turned, source, drain)
    low = np.where(turned, drain, source)
    vgs = ends.sign * (volts[ends.gate] - low)
    vds = ends.sign * (high - low)
    vsb = ends.sign * (low - volts[ends.bulk])
    return vgs, vds, vsb, turned


def assemble(ends, values, turned, size, length, jacobian=True):
    """Current leaving the first size nodes through the devices, and its Jacobian.

    ends holds the devices' drain, gate, source and bulk among length
    places, their signs, rows (drain and source, four times each, times
    length) and the injection into every node.
    """
    flow = np.where(turned, -1.0, 1.0) * ends.sign * values["id"]
    out = np.bincount(ends.drain, flow, length) - np.bincount(ends.source, flow, length)
    out = out[:size] - ends.injection
    if not jacobian:
        return out, None

    # with the ends turned, the source of the equations is the drain
    gm, gds, gmb = values["gm"], values["gds"], values["gmb"]
    low = np.where(turned, ends.drain, ends.source)
    high = np.where(turned, ends.source, ends.drain)
    direction = np.where(turned, -1.0, 1.0)

    # one sum over every entry, in the order of a stamp per terminal and column
    columns = np.concatenate((ends.gate, high, low, ends.bulk))
    parts = []
    for sign in (1.0, -1.0):
        weight = sign * direction
        parts += [weight * gm, weight * gds, weight * (-gm - gds - gmb), weight * gmb]
    place = ends.rows + np.concatenate((columns, columns))
    matrix = np.bincount(place, np.concatenate(parts), length * length).reshape(length, length)
    return out, matrix[:size, :size]


def solve_many(circuits, levels, vdd, starts):
    """Steady states of circuits of one design, each at its own level, table and start.

    A circuit with a start takes the steps of Circuit.solve from it, each
    with its own pseudo-transient step, but the devices of all are
    evaluated in one call and their equations solved in one call. A circuit
    without a start, or whose Newton fails, is then solved alone from its
    guess. Returns a state or an OperatingPointError for each.
    """
    found = [None] * len(circuits)
    warm = [position for position, start in enumerate(starts) if start is not None]
    batched = len(warm) > 1 and all(isinstance(circuits[position].evaluator, GridDevices) for position in warm)
    if batched:
        try:
            batch = _Batch([circuits[position] for position in warm], [levels[position] for position in warm], vdd)
        except OperatingPointError:
            batched = False
    if batched:
        for position, state in zip(warm, batch.solve([starts[position] for position in warm])):
            found[position] = state
    for position, circuit in enumerate(circuits):
        if found[position] is not None:
            continue
        try:
            start = None if batched else starts[position]
            found[position] = circuit.solve(levels[position], vdd, start)
        except OperatingPointError as error:
            found[position] = error
    return found


class _Batch:
    """Newton from a start for several circuits of one topology, side by side."""

    def __init__(self, circuits, levels, vdd):
        first = circuits[0]
        self.circuits, self.first = circuits, first
        self.levels, self.vdd = np.array(levels, dtype=float), vdd
        self.count = len(circuits)
        self.size = len(first.nodes)
        self.devices = len(first.devices)
        self.evaluator = GridBatch([circuit.evaluator for circuit in circuits])
        self.capacitance = np.array([circuit.capacitance for circuit in circuits])
        self._parts = {}

    def _part(self, active):
        """The evaluator of the active circuits' devices, their fixed voltages and the blocks of their sums."""
        key = tuple(active)
        if key not in self._parts:
            first, count, length = self.first, len(active), self.size + 3
            lanes = (np.array(active)[:, None] * self.devices + np.arange(self.devices)[None, :]).reshape(-1)
            block = np.arange(count)[:, None]
            fixed = np.stack([np.full(count, self.vdd), np.zeros(count), self.levels[active]], axis=1)
            self._parts = {key: (self.evaluator.subset(lanes), fixed,
                                 (first.drain[None, :] + block * length).reshape(-1),
                                 (first.source[None, :] + block * length).reshape(-1),
                                 np.broadcast_to(first.gate, (count, self.devices)),
                                 np.broadcast_to(first.bulk, (count, self.devices)),
                                 first.rows + block * (length * length))}
        return self._parts[key]

    def residual(self, states, active):
        """Currents leaving the nodes of the active circuits, and their Jacobians."""
        first, count, size = self.first, len(active), self.size
        length = size + 3
        evaluator, fixed, drains, sources, gate, bulk, rows = self._part(active)
        volts = np.concatenate([states, fixed], axis=1)
        drain, source = volts[:, first.drain], volts[:, first.source]
        turned = first.sign * (drain - source) < 0
        high = np.where(turned, source, drain)
        low = np.where(turned, drain, source)
        vgs = first.sign * (volts[:, first.gate] - low)
        vds = first.sign * (high - low)
        vsb = first.sign * (low - volts[:, first.bulk])
        values = evaluator.newton(vgs.reshape(-1), vds.reshape(-1), vsb.reshape(-1))
        current, gm, gds, gmb = (values[key].reshape(count, -1) for key in NEWTON)

        # every circuit's sums in the order of Circuit.assemble, each in its own block
        direction = np.where(turned, -1.0, 1.0)
        flow = (direction * first.sign * current).reshape(-1)
        out = (np.bincount(drains, flow, count * length) - np.bincount(sources, flow, count * length))
        out = out.reshape(count, length)[:, :size] - first.injection
        low = np.where(turned, first.drain, first.source)
        high = np.where(turned, first.source, first.drain)
        columns = np.concatenate((gate, high, low, bulk), axis=1)
        parts = []
        for sign in (1.0, -1.0):
            weight = sign * direction
            parts += [weight * gm, weight * gds, weight * (-gm - gds - gmb), weight * gmb]
        place = rows + np.concatenate((columns, columns), axis=1)
        matrix = np.bincount(place.reshape(-1), np.concatenate(parts, axis=1).reshape(-1),
                             count * length * length).reshape(count, length, length)
        return out, matrix[:, :size, :size]

    def solve(self, starts):
        """The state of every circuit, or None where its Newton fails."""
        states = np.array(starts, dtype=float)
        steps = [1e-3] * self.count
        previous = [None] * self.count
        active = list(range(self.count))
        found = [None] * self.count
        for _ in range(self.first.max_steps):
            if not active:
                break
            out, matrix = self.residual(states[active], active)
            largest = np.max(np.abs(out), axis=1).tolist()
            moving = []
            for row, position in enumerate(active):
                # the norm as np.linalg.norm takes it, the square root of the dot product
                norm = math.sqrt(float(out[row] @ out[row]))
                if not math.isfinite(norm):
                    continue
                if largest[row] < RESIDUAL_A:
                    found[position] = states[position].copy()
                    continue
                steps[position] = next_step(steps[position], previous[position], norm, largest[row])
                previous[position] = norm
                moving.append(row)
            rows = np.array(moving, dtype=int)
            active = [active[row] for row in moving]
            if not active:
                break
            systems = -matrix[rows] - self.capacitance[active] / np.array([steps[position] for position in active])[:, None, None]
            try:
                moves = np.linalg.solve(systems, out[rows][..., None])[..., 0]
            except np.linalg.LinAlgError:
                moves = np.array([_move(system, rhs) for system, rhs in zip(systems, out[rows])])
            moved = states[active] + np.minimum(np.maximum(moves, -MAX_MOVE_V), MAX_MOVE_V)
            states[active] = np.minimum(np.maximum(moved, -0.2), self.vdd + 0.2)
        return found


def _move(system, rhs):
    try:
        return np.linalg.solve(system, rhs)
    except np.linalg.LinAlgError:
        return np.linalg.lstsq(system, rhs, rcond=None)[0]


def next_step(step, previous, norm, largest):
    """Time step of the pseudo-transient after a residual of this norm and largest current.

    The step follows the fall of the residual's norm, at most fourfold, and
    is Newton's own (1 s) once the largest current lies below NEAR_A.
    """
    if largest < NEAR_A:
        return 1.0
    if previous is None:
        return step
    return min(max(step * min(previous / norm, 4.0), 1e-12), 1.0)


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
