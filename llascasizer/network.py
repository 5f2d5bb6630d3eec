# ------------------------------------------------------------------------------
# network.py: linear network of the small-signal devices
# ------------------------------------------------------------------------------
import math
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
        self.devices = []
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
