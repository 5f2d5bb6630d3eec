# ------------------------------------------------------------------------------
# amplifier.py: write amplifier and return-bus follower from the tables
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np

from . import ToolError
from . import dcop
from . import loopgain
from . import network
from . import topology as topologies

MARGIN_V = 0.050

# corners of the margin rule of design review R1
MARGIN_CORNERS = ("ss", "ff", "ss_cold")
MIN_FINGER_UM = 0.3


class AmplifierError(ToolError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    role: str
    drain: str
    gate: str
    source: str
    bulk: str
    branch: str
    w_um: float = 0.0
    l_um: float = 0.0
    fingers: int = 1


# ------------------------------------------------------------------------------
# sizes
# ------------------------------------------------------------------------------
@dataclass
class Design:
    name: str
    currents: dict
    cc_f: float
    devices: dict = field(default_factory=dict)
    gm_id: dict = field(default_factory=dict)
    topology: object = None
    caps: dict = field(default_factory=dict)

    def device(self, name):
        return self.devices[name]

    @property
    def nodes(self):
        return self.topology.nodes

    @property
    def compensation(self):
        """(node, capacitance) of every compensation capacitor, its other plate on compensation_node."""
        return tuple((node, self.cc_f * share) for _, node, share in self.topology.miller)

    @property
    def grounded(self):
        """(node, capacitance) of every capacitor from a node to VSS."""
        return tuple((node, self.caps[variable]) for _, node, variable in self.topology.grounded)

    @property
    def feedback(self):
        """Node that INN is tied to."""
        return self.topology.feedback


def density(table, kind, l_um, gm_id, wf_um, vds=0.3):
    """Current per um of a device biased at a gm/ID, from the table."""
    low, high = 0.0, 1.2
    point = None
    for _ in range(40):
        middle = (low + high) / 2
        point = table.lookup(kind, wf_um, l_um, middle, vds, 0.0, 1, quantities=("id", "gm"))
        if point["id"] <= 0 or point.gm_id > gm_id:
            low = middle
        else:
            high = middle
    if abs(point.gm_id - gm_id) > 0.02 * gm_id:
        raise AmplifierError(f"{kind} at L = {l_um:g} um reaches no gm/ID of {gm_id:g} in table {table.corner}")
    return point["id"] / wf_um


def whole_fingers(width_um, max_finger_um, step_um):
    """Fingers and total width of a device, each finger on the step grid."""
    fingers = max(1, math.ceil(width_um / max_finger_um - 1e-9))
    finger = round(width_um / fingers / step_um) * step_um

    # a finger rounded up past a maximum off the step takes one more finger
    if finger > max_finger_um + 1e-9:
        fingers += 1
        finger = round(width_um / fingers / step_um) * step_um
    finger = max(MIN_FINGER_UM, finger)
    return fingers, round(finger * fingers, 6)


def design_from(name, block):
    """Design of one block from its entry of sizes.json."""
    candidate = block.get("topology")
    if candidate is None:
        raise AmplifierError(f"{name}: the entry names no topology, so it predates the search; "
                             f"run 'llascasizer size' again")
    if candidate not in topologies.TOPOLOGIES:
        raise AmplifierError(f"{name}: topology {candidate!r} is not one of {', '.join(topologies.TOPOLOGIES)}")
    topology = topologies.TOPOLOGIES[candidate]
    given = block.get("caps_pf", {})
    if not isinstance(given, dict):
        raise AmplifierError(f"{name}: caps_pf is {given!r}, not a table")
    caps = {}
    for _, _, variable in topology.grounded:
        value = given.get(variable)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value >= 0:
            raise AmplifierError(f"{name}: capacitor {variable} is {value!r} pF")
        caps[variable] = value * 1e-12
    design = Design(name, {branch: value * 1e-6 for branch, value in block["currents_ua"].items()},
                    block["cc_pf"] * 1e-12, topology=topology, caps=caps)
    fields = [item.name for item in Device.__dataclass_fields__.values()]
    for device, entry in block["devices"].items():
        design.devices[device] = Device(**{key: entry[key] for key in fields})
    return design


def point(design, table, vin, vdd):
    """Operating point of a block with the table's lookups."""
    if design.topology is None:
        raise AmplifierError(f"{design.name}: the design names no topology, so it has no operating point")
    return dcop.operating_point(design, table, vin, vdd)


# ------------------------------------------------------------------------------
# margin rule of design review R1
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Margin:
    block: str
    device: str
    corner: str
    level_v: float
    margin_v: float


def check_margins(margins, exempt=(), least=MARGIN_V):
    """Refuse a design in which any device keeps less than the least VDS - VDSsat.

    exempt holds (block, device, level) entries that may enter triode.
    """
    if not margins:
        raise AmplifierError("no VDS - VDSsat margin was computed")
    short = []
    for entry in margins:
        if not math.isfinite(entry.margin_v):
            raise AmplifierError(f"{entry.block} {entry.device}: margin at {entry.corner}, "
                                 f"{entry.level_v:.2f} V is not a number")
        if (entry.block, entry.device, round(entry.level_v, 6)) in exempt:
            continue
        if entry.margin_v < least:
            short.append(entry)
    if short:
        worst = min(short, key=lambda entry: entry.margin_v)
        raise AmplifierError(
            f"{worst.block} {worst.device} keeps {worst.margin_v * 1e3:.0f} mV of VDS - VDSsat at "
            f"{worst.corner} with the input at {worst.level_v:.2f} V, less than {least * 1e3:.0f} mV "
            f"({len(short)} short in all)")
    judged = [entry for entry in margins if (entry.block, entry.device, round(entry.level_v, 6)) not in exempt]
    if not judged:
        raise AmplifierError("every VDS - VDSsat margin is exempt, so none was judged")
    return min(judged, key=lambda entry: entry.margin_v)


# ------------------------------------------------------------------------------
# small-signal model
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Load:
    """Output load: a capacitance to ground and an RC branch (Cs through the switches).

    mim_scale is the corner's MIM capacitance over the typical one, which
    the block's own Miller capacitors follow too.
    """
    c_f: float
    branch_r_ohm: float = 0.0
    branch_c_f: float = 0.0
    mim_scale: float = 1.0


def stamp_block(net, design, op, prefix="", mim_scale=1.0):
    """Transistors and Miller capacitors of one block into a network."""
    devices = list(design.devices.values())
    values = network.op_table(design.name, [device.name for device in devices], op)
    net.transistors([(f"{prefix}{device.name}", device.kind, f"{prefix}{device.drain}", f"{prefix}{device.gate}",
                      f"{prefix}{device.source}", f"{prefix}{device.bulk}") for device in devices], values)
    other = design.topology.compensation_node
    for node, capacitance in design.compensation:
        net.capacitance(f"{prefix}{node}", f"{prefix}{other}", mim_scale * capacitance)
    for node, capacitance in design.grounded:
        net.capacitance(f"{prefix}{node}", network.GROUND, mim_scale * capacitance)


def block_network(design, op, load, mode):
    """Linear network of one block with its load.

    mode 'loop' drives INN and leaves the feedback node open; 'closed'
    drives INP and ties INN to the feedback node; 'impedance' grounds INP
    and ties INN to it.
    """
    nodes = list(design.nodes) + (["LOAD"] if load.branch_c_f > 0 else [])
    alias = {"loop": {"INN": network.DRIVEN, "INP": network.GROUND},
             "closed": {"INP": network.DRIVEN, "INN": design.feedback},
             "impedance": {"INP": network.GROUND, "INN": design.feedback}}[mode]
    net = network.Network(nodes, alias)
    stamp_block(net, design, op, mim_scale=load.mim_scale)
    net.capacitance("OUT", network.GROUND, load.c_f)
    if load.branch_c_f > 0:
        net.conductance("OUT", "LOAD", 1 / load.branch_r_ohm)
        net.capacitance("LOAD", network.GROUND, load.branch_c_f)
    return net


def _output(net, frequency, mode, node="OUT"):
    rhs = net.inject("OUT") if mode == "impedance" else None
    return net.solve(frequency, rhs)[net.index[node]]


def sweep(design, op, load, mode, frequencies):
    """Response at OUT, or at the feedback node for the broken loop."""
    net = block_network(design, op, load, mode)
    node = design.feedback if mode == "loop" else "OUT"
    return np.array([_output(net, frequency, mode, node) for frequency in frequencies])


FREQUENCIES = np.logspace(0, 10, 201)


def loop_margin(design, op, load):
    """Crossover, phase margin and low-frequency gain of the broken loop."""
    gain = -sweep(design, op, load, "loop", FREQUENCIES)
    return loopgain.margin(FREQUENCIES, gain, source=f"{design.name} model")


def closed_tau(design, op, load):
    """Time constant of the follower from its -3 dB bandwidth."""
    response = np.abs(sweep(design, op, load, "closed", FREQUENCIES))
    reference = response[0]
    below = np.nonzero(response < reference / math.sqrt(2))[0]
    if below.size == 0:
        raise AmplifierError(f"{design.name}: the follower's bandwidth lies above {FREQUENCIES[-1]:g} Hz")
    first = below[0]
    low, high = FREQUENCIES[first - 1], FREQUENCIES[first]
    share = (reference / math.sqrt(2) - response[first - 1]) / (response[first] - response[first - 1])
    corner = 10 ** (math.log10(low) + share * (math.log10(high) - math.log10(low)))
    return 1 / (2 * math.pi * corner)


def output_impedance(design, op, load, frequency):
    return abs(_output(block_network(design, op, load, "impedance"), frequency, "impedance"))


def dc_gain(design, op, load):
    return abs(_output(block_network(design, op, load, "loop"), 1.0, "loop", design.feedback))
