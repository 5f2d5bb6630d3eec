# ------------------------------------------------------------------------------
# network.py: linear network of the small-signal devices
# ------------------------------------------------------------------------------
import itertools
import math
import operator
from dataclasses import dataclass

import numpy as np
import scipy.signal

from . import ToolError

# names that are not nodes of a network: the supplies and the driven input
GROUND = "GND"
DRIVEN = "U"
SUPPLIES = ("VDD", "VSS", "0", GROUND)

# device quantities that the network reads from an operating point
OP_FIELDS = ("current", "vgs", "vds", "vsb", "gm", "gds", "gmb", "cgg", "cgd", "cgb", "cdd", "cdg")


class NetworkError(ToolError):
    pass


_PLACES = {}


@dataclass(frozen=True)
class Mos:
    """One transistor of the network at its operating point; nodes are network names."""
    name: str
    kind: str
    drain: str
    gate: str
    source: str
    values: dict
    bulk: str = GROUND


def op_values(block, device, op):
    """Operating-point quantities of one device, refused when missing or garbled."""
    entry = op.get("devices", {}).get(device) if isinstance(op, dict) else None
    if not isinstance(entry, dict):
        raise NetworkError(f"{block}: the operating point has no device {device}")
    values = {}
    for key in OP_FIELDS:
        value = entry.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NetworkError(f"{block} {device}: operating-point {key} is {value!r}")
        values[key] = float(value)
    for key in ("current", "gm", "gds", "gmb", "cgg", "cgb", "cdd"):
        if values[key] < 0:
            raise NetworkError(f"{block} {device}: operating-point {key} is negative ({values[key]:g})")
    return values


def op_table(block, names, op):
    """OP_FIELDS of many devices, one row each, refused as op_values refuses them."""
    entries = op.get("devices", {}) if isinstance(op, dict) else {}
    try:
        rows = [_FIELDS_OF(entries[name]) for name in names]
    except (KeyError, TypeError):
        rows = None
    if rows is None or set(map(type, itertools.chain.from_iterable(rows))) - {float}:
        rows = [[op_values(block, name, op)[key] for key in OP_FIELDS] for name in names]
    table = np.array(rows, dtype=float).reshape(len(names), len(OP_FIELDS))
    if not np.all(np.isfinite(table)) or np.any(table[:, _MAGNITUDES] < 0):
        for name in names:
            op_values(block, name, op)
    return table


_FIELDS_OF = operator.itemgetter(*OP_FIELDS)
_MAGNITUDES = [OP_FIELDS.index(key) for key in ("current", "gm", "gds", "gmb", "cgg", "cgb", "cdd")]
_FIELD = {key: position for position, key in enumerate(OP_FIELDS)}

# stamps of one transistor in the order of Network.mos: (row, column) of G, then of C
_G_STAMPS = (("drain", "gate"), ("drain", "source"), ("drain", "drain"), ("drain", "bulk"),
             ("source", "gate"), ("source", "source"), ("source", "drain"), ("source", "bulk"))
_C_BRANCHES = (("gate", "drain"), ("gate", "source"), ("gate", "bulk"), ("drain", GROUND))
_C_STAMPS = tuple(stamp for first, second in _C_BRANCHES
                  for stamp in ((first, first), (first, second), (second, second), (second, first))) + \
    (("drain", "gate"), ("drain", "source"), ("source", "gate"), ("source", "source"))


class Network:
    """Nodal equations C dv/dt + G v = b0 u + b1 du/dt of node deviations.

    alias maps a device node to a network node, to GND or to U, the driven
    input. Supplies are ground.
    """

    def __init__(self, nodes, alias=None):
        self.nodes = list(nodes)
        self.index = {node: position for position, node in enumerate(self.nodes)}
        if len(self.index) != len(self.nodes):
            raise NetworkError("a node is named twice")
        size = len(self.nodes)
        self.g = np.zeros((size, size))
        self.c = np.zeros((size, size))
        self.b0 = np.zeros(size)
        self.b1 = np.zeros(size)
        self.alias = dict(alias or {})
        self._devices = []
        self._pending = []
        self._names = {}

    def name(self, node):
        if node in self._names:
            return self._names[node]
        found = self.alias.get(node, node)
        if found in SUPPLIES or found.split(".")[-1] in SUPPLIES:
            found = GROUND
        elif found != DRIVEN and found not in self.index:
            raise NetworkError(f"node {found} is not in the network")
        self._names[node] = found
        return found

    def _stamp(self, matrix, vector, row, column, value):
        row, column = self.name(row), self.name(column)
        if row not in self.index:
            return
        if column in self.index:
            matrix[self.index[row], self.index[column]] += value
        elif column == DRIVEN:
            vector[self.index[row]] -= value

    def _branch(self, matrix, vector, first, second, value):
        for row, column, sign in ((first, first, 1), (first, second, -1), (second, second, 1), (second, first, -1)):
            self._stamp(matrix, vector, row, column, sign * value)

    def conductance(self, first, second, value):
        self._branch(self.g, self.b0, first, second, value)

    def capacitance(self, first, second, value):
        self._branch(self.c, self.b1, first, second, value)

    def mos(self, device):
        """Small-signal stamps of one transistor: gm, gmb, gds, three capacitances and a transcapacitance."""
        values = device.values
        drain, gate, source, bulk = device.drain, device.gate, device.source, device.bulk
        gm, gds, gmb = values["gm"], values["gds"], values["gmb"]
        for row, column, value in ((drain, gate, gm), (drain, source, -gm - gds - gmb), (drain, drain, gds),
                                   (drain, bulk, gmb), (source, gate, -gm), (source, source, gm + gds + gmb),
                                   (source, drain, -gds), (source, bulk, -gmb)):
            self._stamp(self.g, self.b0, row, column, value)
        gate_drain, gate_bulk = values["cgd"], values["cgb"]
        self.capacitance(gate, drain, gate_drain)
        self.capacitance(gate, source, max(values["cgg"] - gate_drain - gate_bulk, 0.0))
        self.capacitance(gate, bulk, gate_bulk)
        self.capacitance(drain, GROUND, max(values["cdd"] - gate_drain, 0.0))

        # In saturation the channel charge moves to the drain with VGS, while
        # the gate sees almost no drain: cdg exceeds cgd, by a third of the
        # gate capacitance in a long device. The excess is a capacitive gm.
        excess = values["cdg"] - gate_drain
        for row, column, value in ((drain, gate, -excess), (drain, source, excess),
                                   (source, gate, excess), (source, source, -excess)):
            self._stamp(self.c, self.b1, row, column, value)
        self.devices.append(device)

    def transistors(self, devices, values):
        """Stamps of many transistors, the same as mos() on each in turn.

        devices holds (name, kind, drain, gate, source, bulk) rows and values
        their OP_FIELDS rows (op_table). The entries of each matrix are
        summed in the order mos() adds them, so the sums are the same to
        the last bit.
        """
        places = self._places(tuple(devices))
        field = _FIELD
        gm, gds, gmb = values[:, field["gm"]], values[:, field["gds"]], values[:, field["gmb"]]
        conductances = np.stack((gm, -gm - gds - gmb, gds, gmb, -gm, gm + gds + gmb, -gds, -gmb), axis=1)
        gate_drain, gate_bulk = values[:, field["cgd"]], values[:, field["cgb"]]
        capacitances = [gate_drain, np.maximum(values[:, field["cgg"]] - gate_drain - gate_bulk, 0.0), gate_bulk,
                        np.maximum(values[:, field["cdd"]] - gate_drain, 0.0)]
        excess = values[:, field["cdg"]] - gate_drain
        columns = [part for value in capacitances for part in (value, -value, value, -value)]
        columns += [-excess, excess, excess, -excess]
        capacitive = np.stack(columns, axis=1)
        size = len(self.nodes)
        for matrix, vector, coefficients, (inside, into, driven, onto) in (
                (self.g, self.b0, conductances, places[0]), (self.c, self.b1, capacitive, places[1])):
            flat = coefficients.reshape(-1)
            matrix += np.bincount(into, flat[inside], size * size).reshape(size, size)
            if len(driven):
                vector -= np.bincount(onto, flat[driven], size)
        self._pending.append((tuple(devices), values))

    def _places(self, devices):
        """Where each stamp of transistors() lands: (taken, flat place) in the matrix and in the vector."""
        key = (tuple(self.nodes), tuple(sorted(self.alias.items())), devices)
        found = _PLACES.get(key)
        if found is not None:
            return found
        size = len(self.nodes)
        found = []
        for stamps in (_G_STAMPS, _C_STAMPS):
            inside, into, driven, onto = [], [], [], []
            for position, (_, _, drain, gate, source, bulk) in enumerate(devices):
                ends = {"drain": drain, "gate": gate, "source": source, "bulk": bulk, GROUND: GROUND}
                for offset, (row, column) in enumerate(stamps):
                    row, column = self.name(ends[row]), self.name(ends[column])
                    if row not in self.index:
                        continue
                    taken = position * len(stamps) + offset
                    if column in self.index:
                        inside.append(taken)
                        into.append(self.index[row] * size + self.index[column])
                    elif column == DRIVEN:
                        driven.append(taken)
                        onto.append(self.index[row])
            found.append(tuple(np.array(part, dtype=int) for part in (inside, into, driven, onto)))
        if len(_PLACES) > 256:
            _PLACES.clear()
        _PLACES[key] = found
        return found

    @property
    def devices(self):
        """Every transistor stamped, in order, those of transistors() as Mos."""
        for rows, values in self._pending:
            for (name, kind, drain, gate, source, bulk), row in zip(rows, values):
                self._devices.append(Mos(name, kind, drain, gate, source,
                                         dict(zip(OP_FIELDS, (float(value) for value in row))), bulk))
        self._pending = []
        return self._devices

    def copy(self):
        """A network of the same nodes and stamps, to which more can be added."""
        twin = Network(self.nodes, self.alias)
        twin.g, twin.c, twin.b0, twin.b1 = self.g.copy(), self.c.copy(), self.b0.copy(), self.b1.copy()
        twin._devices, twin._pending = list(self._devices), list(self._pending)
        return twin

    def inject(self, node):
        """Unit current into a node, as a right-hand side."""
        vector = np.zeros(len(self.nodes))
        vector[self.index[self.name(node)]] = 1.0
        return vector

    # --------------------------------------------------------------------------
    # frequency and time domain
    # --------------------------------------------------------------------------
    def solve(self, frequency, rhs=None):
        omega = 2j * math.pi * frequency
        if rhs is None:
            rhs = self.b0 + omega * self.b1
        return np.linalg.solve(self.g + omega * self.c, rhs)

    def output(self, weights):
        """Row vector of an output, a weighted sum of node deviations."""
        row = np.zeros(len(self.nodes))
        for node, weight in weights.items():
            row[self.index[self.name(node)]] += weight
        return row

    def inverse_c(self):
        bare = [node for position, node in enumerate(self.nodes) if not np.any(self.c[position])]
        if bare:
            raise NetworkError(f"node {bare[0]} has no capacitance, so the network has no state form")
        try:
            return np.linalg.inv(self.c)
        except np.linalg.LinAlgError:
            raise NetworkError("the capacitance matrix is singular") from None

    def state_space(self, weights):
        """scipy.signal state space from U to an output.

        The states are the node deviations less C^-1 b1 u, which takes the
        capacitive feedthrough of the input out of the derivative.
        """
        inverse = self.inverse_c()
        feed = inverse @ self.b1
        a = -inverse @ self.g
        b = inverse @ (self.b0 - self.g @ feed)
        row = self.output(weights)
        return scipy.signal.StateSpace(a, b[:, None], row[None, :], np.array([[row @ feed]]))
