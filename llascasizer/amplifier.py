# ------------------------------------------------------------------------------
# amplifier.py: write amplifier and return-bus follower from the tables
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass, field

import numpy as np
from scipy.optimize import brentq

from . import ToolError
from . import loopgain
from . import network
from . import topology as topologies

MARGIN_V = 0.050

# corners of the margin rule of design review R1
MARGIN_CORNERS = ("ss", "ff", "ss_cold")
MIN_FINGER_UM = 0.3
BLOCKS = ("write_amp", "ret_buf")

# role of every device: gm/ID and L come from the specification file
ROLES = ("mirror_n", "mirror_p", "pair", "cascode_n", "source_p", "cascode_p",
         "float_n", "float_p", "out_n", "out_p", "shift_n", "shift_p")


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


# Candidate A of the write amplifier's search, with every bias leg carrying
# the reference current (branch 'ref'), as the return-bus follower is sized
# from the currents of its specification section.
TOPOLOGY = tuple(row[:7] + ("ref",) if row[7] == "leg" else row for row in topologies.CANDIDATE_A.devices)

# the cascoded Miller capacitors, from the fold nodes to the output
MILLER = (("CCN", "FB"), ("CCP", "SB"))

# nodes held by diodes, taken as AC ground in the small-signal model
BIAS_NODES = ("IB", "VBP", "VCN", "XCN", "VCP", "VABN", "RN", "VABP", "RP")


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

    def device(self, name):
        return self.devices[name]

    @property
    def nodes(self):
        return SIGNAL_NODES if self.topology is None else self.topology.nodes

    @property
    def compensation(self):
        """(node, capacitance) of every compensation capacitor, its other plate on OUT."""
        if self.topology is None:
            return tuple((node, self.cc_f / 2) for _, node in MILLER)
        return tuple((node, self.cc_f * share) for _, node, share in self.topology.miller)


def branch_currents(iref, itail, icasc, iquiescent):
    return {"ref": iref, "tail": itail, "half": itail / 2, "sink": itail / 2 + icasc,
            "casc": icasc, "float": icasc / 2, "quiescent": iquiescent}


def vgs_for(table, kind, w_um, l_um, fingers, current, vds, vsb=0.0):
    """VGS at which a device carries a current, by bisection on the table."""
    def current_at(vgs):
        return table.lookup(kind, w_um, l_um, vgs, vds, vsb, fingers, quantities=("id",))["id"]
    if current_at(1.2) < current:
        raise AmplifierError(f"{kind} {w_um:g}/{l_um:g} um cannot carry {current * 1e6:.1f} uA "
                             f"at VDS {vds:.3f} V in table {table.corner}")
    if current_at(0.0) >= current:
        return 0.0
    # the current rises by decades, so the root is sought on its logarithm
    return brentq(lambda vgs: math.log(max(current_at(vgs), 1e-30) / current), 0.0, 1.2, xtol=2e-5)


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


def size(name, block, table, max_finger_um=10.0, step_um=0.05, vin=None, vdd=1.2):
    """Device sizes of one block from its specification section.

    With vin given, the reference pair of the class-AB loop (MR2, MR4) is
    scaled until the output carries the quiescent current of the section at
    that input in this table.
    """
    currents = branch_currents(block["iref_ua"] * 1e-6, block["itail_ua"] * 1e-6,
                               block["icasc_ua"] * 1e-6, block["iq_ua"] * 1e-6)
    design = Design(name, currents, block["cc_pf"] * 1e-12)
    per_um = {}
    for role in ROLES:
        for kind in ("nmos", "pmos"):
            if any(entry[2] == role and entry[1] == kind for entry in TOPOLOGY):
                per_um[(role, kind)] = density(table, kind, block[f"{role}.l_um"], block[f"{role}.gm_id"],
                                               min(max_finger_um, 10.0))
        design.gm_id[role] = block[f"{role}.gm_id"]
    for device_name, kind, role, drain, gate, source, bulk, branch in TOPOLOGY:
        width = currents[branch] / per_um[(role, kind)]
        fingers, width = whole_fingers(width, max_finger_um, step_um)
        design.devices[device_name] = Device(device_name, kind, role, drain, gate, source, bulk, branch,
                                             width, block[f"{role}.l_um"], fingers)
    if vin is None:
        return design

    # The tail, the fold sinks and the class-AB reference pair set the branch
    # currents. Mirror outputs sit at other VDS than their references, so each
    # is scaled until the table gives its current at this input.
    def scaled(names, factor):
        for device_name in names:
            device = first[device_name]
            fingers, width = whole_fingers(device.w_um * factor, max_finger_um, step_um)
            design.devices[device_name] = Device(device.name, device.kind, device.role, device.drain,
                                                 device.gate, device.source, device.bulk, device.branch,
                                                 width, device.l_um, fingers)

    def calibrate(names, measure, target, what, least, most):
        def error(value):
            scaled(names, math.exp(value))
            return math.log(measure(operating_point(design, table, vin, vdd, passes=2)) / target)
        low, high = math.log(least), math.log(most)
        below, above = error(low), error(high)
        if below * above > 0:
            raise AmplifierError(f"{name}: no width of {' and '.join(names)} gives {target * 1e6:g} uA {what}")
        error(brentq(error, low, high, xtol=0.01))

    first = dict(design.devices)
    calibrate(("MT",), lambda op: op["devices"]["MT"]["current"], currents["tail"], "in the tail", 0.3, 2.5)
    calibrate(("M3A", "M3B"), lambda op: op["devices"]["M4B"]["current"], currents["casc"],
              "in the cascode branches", 0.6, 2.5)
    calibrate(("MR2", "MR4"), lambda op: op["quiescent"], currents["quiescent"], "at the output", 0.1, 16.0)
    return design


def design_from(name, block):
    """Design of one block from its entry of sizes.json."""
    from . import topology as topologies
    candidate = block.get("topology")
    if candidate is not None and candidate not in topologies.CANDIDATES:
        raise AmplifierError(f"{name}: topology {candidate!r} is not one of {', '.join(topologies.CANDIDATES)}")
    design = Design(name, {branch: value * 1e-6 for branch, value in block["currents_ua"].items()},
                    block["cc_pf"] * 1e-12,
                    topology=None if candidate is None else topologies.CANDIDATES[candidate])
    fields = [item.name for item in Device.__dataclass_fields__.values()]
    for device, entry in block["devices"].items():
        design.devices[device] = Device(**{key: entry[key] for key in fields})
    return design


# ------------------------------------------------------------------------------
# operating point
# ------------------------------------------------------------------------------
def _vgs(table, device, current, vds, vsb=0.0):
    return vgs_for(table, device.kind, device.w_um, device.l_um, device.fingers, current, max(vds, 0.0125),
                   min(max(vsb, 0.0), 1.2))


def _vgs_or_rail(table, device, current, vds, vsb=0.0):
    """VGS of a device, or infinity where the table cannot carry the current."""
    try:
        return _vgs(table, device, current, vds, vsb)
    except AmplifierError:
        return math.inf


def _diode(table, device, current, vsb=0.0):
    vgs = 0.4
    for _ in range(3):
        vgs = _vgs(table, device, current, vgs, vsb)
    return vgs


def _drain_current(table, device, node):
    """Current of a mirror output device at the voltages of its nodes."""
    sign = 1 if device.kind == "nmos" else -1
    vgs = sign * (node[device.gate] - node[device.source])
    vds = sign * (node[device.drain] - node[device.source])
    vsb = sign * (node[device.source] - node[device.bulk])
    return table.lookup(device.kind, device.w_um, device.l_um, min(max(vgs, 0.0), 1.2),
                        min(max(vds, 0.0125), 1.2), min(max(vsb, 0.0), 1.2), device.fingers,
                        quantities=("id",))["id"]


def _class_ab(table, devices, node, casc, vin, vdd, guess):
    """Gates, quiescent current and floating NMOS current of the output stage."""
    out_n, out_p = devices["MON"], devices["MOP"]
    float_n, float_p = devices["MFN"], devices["MFP"]

    def loops(quiescent):
        gate_n = _vgs_or_rail(table, out_n, quiescent, vin)
        gate_p = vdd - _vgs_or_rail(table, out_p, quiescent, vdd - vin)
        if not math.isfinite(gate_n + gate_p):
            return gate_n, gate_p, casc / 2, -math.inf
        spread = gate_p - gate_n
        need = node["VABN"] - gate_n

        def excess(share):
            return _vgs_or_rail(table, float_n, casc * share, spread, gate_n) - need
        if spread <= 0 or excess(1e-4) > 0:
            float_current = casc * 1e-4
        elif excess(1 - 1e-4) < 0:
            float_current = casc * (1 - 1e-4)
        else:
            float_current = casc * brentq(excess, 1e-4, 1 - 1e-4, xtol=1e-5)
        source_gate = _vgs_or_rail(table, float_p, casc - float_current, spread, vdd - gate_p)
        return gate_n, gate_p, float_current, (gate_p - node["VABP"]) - source_gate

    low, high = math.log(guess / 50), math.log(guess * 50)
    if not loops(math.exp(low))[3] > 0 > loops(math.exp(high))[3]:
        raise AmplifierError(f"no quiescent current closes the class-AB loops in table {table.corner} "
                             f"at {vin:.2f} V")
    quiescent = math.exp(brentq(lambda value: loops(math.exp(value))[3], low, high, xtol=1e-4))
    gate_n, gate_p, float_current, _ = loops(quiescent)
    return gate_n, gate_p, quiescent, float_current


def operating_point(design, table, vin, vdd, passes=3):
    """Node voltages, device currents and VDS - VDSsat at one input level.

    The follower's output equals its input. Mirror outputs carry the current
    that the table gives at their own VDS, so the passes repeat until the node
    voltages and the branch currents agree.
    """
    devices = design.devices
    ref = design.currents["ref"]
    node = {"VDD": vdd, "VSS": 0.0, "INP": vin, "INN": vin, "OUT": vin,
            "VBP": vdd - 0.5, "VCN": 0.5, "VCP": 0.5, "VABN": 0.8, "VABP": 0.3,
            "TAIL": vin + 0.45, "FA": 0.2, "FB": 0.2, "GN": 0.4, "GP": 0.75,
            "SA": 0.95, "SB": 0.95, "DA": 0.7}
    flow = {}
    quiescent = design.currents["quiescent"]
    for _ in range(passes):
        node["IB"] = _diode(table, devices["MB1"], ref)
        flow["MB1"] = ref
        for leg, load in (("MB3", "MB2"), ("MB7", "MB6"), ("MB9", "MR3")):
            flow[leg] = flow[load] = _drain_current(table, devices[leg], node)
        node["VBP"] = vdd - _diode(table, devices["MB2"], flow["MB2"])
        for leg, load in (("MB5", "MB4A"), ("MB8", "MR1")):
            flow[leg] = flow[load] = _drain_current(table, devices[leg], node)
        flow["MB4B"], flow["MR2"], flow["MR4"] = flow["MB4A"], flow["MR1"], flow["MR3"]

        node["XCN"] = _diode(table, devices["MB4B"], flow["MB4B"])
        node["VCN"] = node["XCN"] + _diode(table, devices["MB4A"], flow["MB4A"], node["XCN"])
        node["VCP"] = vdd - _diode(table, devices["MB6"], flow["MB6"])
        node["RN"] = _diode(table, devices["MR2"], flow["MR2"])
        node["VABN"] = node["RN"] + _diode(table, devices["MR1"], flow["MR1"], node["RN"])
        node["RP"] = vdd - _diode(table, devices["MR4"], flow["MR4"])
        node["VABP"] = node["RP"] - _diode(table, devices["MR3"], flow["MR3"], vdd - node["RP"])

        # first stage
        flow["MT"] = _drain_current(table, devices["MT"], node)
        flow["M1A"] = flow["M1B"] = flow["MT"] / 2
        for side in "AB":
            flow[f"M3{side}"] = _drain_current(table, devices[f"M3{side}"], node)
        casc = max(flow["M3B"] - flow["M1B"], 1e-9)
        for name in ("M4A", "M4B", "M5A", "M5B", "M6A", "M6B"):
            flow[name] = casc

        node["GN"], node["GP"], quiescent, float_current = _class_ab(
            table, devices, node, casc, vin, vdd, quiescent)
        flow["MFN"], flow["MFP"] = float_current, casc - float_current
        flow["MON"] = flow["MOP"] = quiescent

        # the cascodes end on GN and on DA, so the two fold nodes differ
        for side, top in (("A", "DA"), ("B", "GN")):
            fold = node[f"F{side}"]
            for _ in range(3):
                fold = node["VCN"] - _vgs(table, devices[f"M4{side}"], casc, node[top] - fold, fold)
            node[f"F{side}"] = fold
        for side, bottom in (("A", "DA"), ("B", "GP")):
            source = node[f"S{side}"]
            for _ in range(3):
                source = node["VCP"] + _vgs(table, devices[f"M6{side}"], casc, source - node[bottom], vdd - source)
            node[f"S{side}"] = source
        node["DA"] = vdd - _vgs(table, devices["M5A"], casc, vdd - node["SA"])
        tail = node["TAIL"]
        for _ in range(3):
            tail = vin + _vgs(table, devices["M1A"], flow["M1A"], tail - node["FA"])
        node["TAIL"] = tail

    result = {"node": node, "quiescent": quiescent, "devices": {}}
    for device in devices.values():
        current = flow[device.name]
        sign = 1 if device.kind == "nmos" else -1
        vds = sign * (node[device.drain] - node[device.source])
        vgs = sign * (node[device.gate] - node[device.source])
        vsb = sign * (node[device.source] - node[device.bulk])
        point = table.lookup(device.kind, device.w_um, device.l_um, min(max(vgs, 0.0), 1.2),
                             min(max(vds, 0.0), 1.2), min(max(vsb, 0.0), 1.2), device.fingers,
                             quantities=("id", "gm", "gds", "gmb", "cgg", "cgd", "cgb", "cdd", "cdg", "vdss"))
        scale = current / point["id"] if point["id"] > 0 else 0.0
        result["devices"][device.name] = {
            "current": current, "vgs": vgs, "vds": vds, "vsb": vsb,
            "vdsat": point["vdss"], "margin": vds - point["vdss"],
            "gm": point["gm"] * scale, "gds": point["gds"] * scale, "gmb": point["gmb"] * scale,
            "cgg": point["cgg"], "cgd": point["cgd"], "cgb": point["cgb"], "cdd": point["cdd"],
            "cdg": point["cdg"],
        }
    return result


def point(design, table, vin, vdd):
    """Operating point of a block: the hand-built solver for the return-bus
    follower, the general one for a searched write amplifier."""
    if design.topology is None:
        return operating_point(design, table, vin, vdd)
    from . import dcop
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


# every node that moves, the bias nodes among them, because the diodes that
# hold them carry only the reference current and their poles fall near the loop's
SIGNAL_NODES = ("TAIL", "FA", "FB", "DA", "SA", "SB", "GN", "GP", "OUT") + BIAS_NODES


def stamp_block(net, design, op, prefix="", mim_scale=1.0):
    """Transistors and Miller capacitors of one block into a network."""
    for device in design.devices.values():
        values = network.op_values(design.name, device.name, op)
        net.mos(network.Mos(f"{prefix}{device.name}", device.kind, f"{prefix}{device.drain}",
                            f"{prefix}{device.gate}", f"{prefix}{device.source}", values,
                            f"{prefix}{device.bulk}"))
    for node, capacitance in design.compensation:
        net.capacitance(f"{prefix}{node}", f"{prefix}OUT", mim_scale * capacitance)


def block_network(design, op, load, mode):
    """Linear network of one block with its load.

    mode 'loop' drives INN and leaves OUT open; 'closed' drives INP and ties
    INN to OUT; 'impedance' grounds INP and ties INN to OUT.
    """
    nodes = list(design.nodes) + (["LOAD"] if load.branch_c_f > 0 else [])
    alias = {"loop": {"INN": network.DRIVEN, "INP": network.GROUND},
             "closed": {"INP": network.DRIVEN, "INN": "OUT"},
             "impedance": {"INP": network.GROUND, "INN": "OUT"}}[mode]
    net = network.Network(nodes, alias)
    stamp_block(net, design, op, mim_scale=load.mim_scale)
    net.capacitance("OUT", network.GROUND, load.c_f)
    if load.branch_c_f > 0:
        net.conductance("OUT", "LOAD", 1 / load.branch_r_ohm)
        net.capacitance("LOAD", network.GROUND, load.branch_c_f)
    return net


def _output(net, frequency, mode):
    rhs = net.inject("OUT") if mode == "impedance" else None
    return net.solve(frequency, rhs)[net.index["OUT"]]


def sweep(design, op, load, mode, frequencies):
    net = block_network(design, op, load, mode)
    return np.array([_output(net, frequency, mode) for frequency in frequencies])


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
    return abs(_output(block_network(design, op, load, "loop"), 1.0, "loop"))
