# ------------------------------------------------------------------------------
# topology.py: candidate topologies of the write amplifier and the follower
# ------------------------------------------------------------------------------
import functools
from dataclasses import dataclass

# current into IB from the bias block, as the write bench supplies it
IB_A = 10e-6

# roles exempt from the margin rule: a MOS used as a resistor
RESISTOR_ROLES = ("lead",)


@dataclass(frozen=True)
class Topology:
    """Devices, compensation and search variables of one candidate.

    Each device row is (name, kind, role, drain, gate, source, bulk, branch).
    A branch names a current of the search, or 'ref' for IB and 'none' for
    a device that carries no current. Devices that share a gate share a
    role, so that their widths keep the ratio of their currents.

    output_p and output_n are the devices that pull the output up and down.
    INN is tied to the feedback node, the output of a follower or a
    replica's output. The other plate of every Miller capacitor lies on
    compensation_node. Each grounded capacitor (name, node, variable) sits
    between a node and VSS, with its value a search variable. The devices
    of low_exempt may leave saturation at the bottom of the range.
    """
    name: str
    about: str
    template: str
    devices: tuple
    miller: tuple             # (capacitor, node, share of Cc) to OUT
    lead: tuple               # (resistor device, node of Cc) or ()
    currents: tuple           # searched branch currents
    groups: tuple             # (heading, device names) of the netlist
    output_p: str
    output_n: str
    tail: str
    feedback: str = "OUT"
    grounded: tuple = ()
    low_exempt: tuple = ()
    compensation_node: str = "OUT"

    @functools.cached_property
    def nodes(self):
        """Every node of the block that moves, the supplies and inputs aside."""
        fixed = {"VDD", "VSS", "INP", "INN"}
        found = []
        for row in self.devices:
            for node in row[3:7]:
                if node not in fixed and node not in found:
                    found.append(node)
        for _, node, _ in self.miller + self.grounded:
            if node not in found:
                found.append(node)
        if "OUT" in found:
            found.remove("OUT")
        return tuple(found) + ("OUT",)

    @functools.cached_property
    def roles(self):
        found = []
        for row in self.devices:
            if row[2] not in found:
                found.append(row[2])
        return tuple(found)

    def branch(self, name, values):
        """Current of a branch from the searched currents."""
        tail = values.get("tail", 0.0)
        derived = {"ref": IB_A, "none": 0.0, "half": tail / 2}
        if "ratio" in values:
            derived["replica"] = values["quiescent"] / values["ratio"]
        if "casc" in values:
            derived.update({"sink": tail / 2 + values["casc"], "float": values["casc"] / 2})
        if name in derived:
            return derived[name]
        return values[name]


# bias legs of the folded cascodes, each from IB
_FOLDED_BIAS = (
    ("MB1",  "nmos", "mirror_n",  "IB",   "IB",   "VSS",  "VSS",  "ref"),
    ("MB3",  "nmos", "mirror_n",  "VBP",  "IB",   "VSS",  "VSS",  "leg"),
    ("MB7",  "nmos", "mirror_n",  "VCP",  "IB",   "VSS",  "VSS",  "leg"),
    ("MB9",  "nmos", "mirror_n",  "VABP", "IB",   "VSS",  "VSS",  "leg"),
    ("MB2",  "pmos", "mirror_p",  "VBP",  "VBP",  "VDD",  "VDD",  "leg"),
    ("MB5",  "pmos", "mirror_p",  "VCN",  "VBP",  "VDD",  "VDD",  "leg"),
    ("MB8",  "pmos", "mirror_p",  "VABN", "VBP",  "VDD",  "VDD",  "leg"),
    ("MB4A", "nmos", "cascode_n", "VCN",  "VCN",  "XCN",  "VSS",  "leg"),
    ("MB4B", "nmos", "shift_n",   "XCN",  "XCN",  "VSS",  "VSS",  "leg"),
    ("MB6",  "pmos", "shift_p",   "VCP",  "VCP",  "VDD",  "VDD",  "leg"),
    ("MR1",  "nmos", "float_n",   "VABN", "VABN", "RN",   "VSS",  "leg"),
    ("MR2",  "nmos", "out_n",     "RN",   "RN",   "VSS",  "VSS",  "leg"),
    ("MR3",  "pmos", "float_p",   "VABP", "VABP", "RP",   "VDD",  "leg"),
    ("MR4",  "pmos", "out_p",     "RP",   "RP",   "VDD",  "VDD",  "leg"),
)

_CLASS_AB = (
    ("MFP",  "pmos", "float_p",   "GN",   "VABP", "GP",   "VDD",  "float"),
    ("MFN",  "nmos", "float_n",   "GP",   "VABN", "GN",   "VSS",  "float"),
    ("MOP",  "pmos", "out_p",     "OUT",  "GP",   "VDD",  "VDD",  "quiescent"),
    ("MON",  "nmos", "out_n",     "OUT",  "GN",   "VSS",  "VSS",  "quiescent"),
)

_FOLDED_GROUPS = (
    ("bias from IB", tuple(row[0] for row in _FOLDED_BIAS)),
    ("tail, pair with its well on the common source, fold and cascodes",
     ("MT", "M1A", "M1B", "M3A", "M3B", "M4A", "M4B", "M5A", "M5B", "M6A", "M6B")),
    ("floating class-AB control and output", ("MFP", "MFN", "MOP", "MON")),
)

def _first_stage(sink_role, sink_gate, source_role, source_gate):
    """Tail, pair, fold and cascodes of a folded cascode, with the mirror's place set by the
    gates and roles of the fold sinks (M3) and the top sources (M5)."""
    return (
        ("MT",   "pmos", "mirror_p",  "TAIL", "VBP",  "VDD",  "VDD",  "tail"),
        ("M1A",  "pmos", "pair",      "FA",   "INN",  "TAIL", "TAIL", "half"),
        ("M1B",  "pmos", "pair",      "FB",   "INP",  "TAIL", "TAIL", "half"),
        ("M3A",  "nmos", sink_role,   "FA",   sink_gate, "VSS", "VSS", "sink"),
        ("M3B",  "nmos", sink_role,   "FB",   sink_gate, "VSS", "VSS", "sink"),
        ("M4A",  "nmos", "cascode_n", "DA",   "VCN",  "FA",   "VSS",  "casc"),
        ("M4B",  "nmos", "cascode_n", "GN",   "VCN",  "FB",   "VSS",  "casc"),
        ("M5A",  "pmos", source_role, "SA",   source_gate, "VDD", "VDD", "casc"),
        ("M5B",  "pmos", source_role, "SB",   source_gate, "VDD", "VDD", "casc"),
        ("M6A",  "pmos", "cascode_p", "DA",   "VCP",  "SA",   "VDD",  "casc"),
        ("M6B",  "pmos", "cascode_p", "GP",   "VCP",  "SB",   "VDD",  "casc"),
    )


def _folded(name, about, first_stage):
    return Topology(
        name=name, about=about, template=f"write_amp_{name.lower()}.spice.j2",
        devices=_FOLDED_BIAS + first_stage + _CLASS_AB,
        miller=(("CCN", "FB", 0.5), ("CCP", "SB", 0.5)), lead=(),
        currents=("leg", "tail", "casc", "quiescent"), groups=_FOLDED_GROUPS,
        output_p="MOP", output_n="MON", tail="MT", low_exempt=("MON",))


# A: NMOS fold on fixed sinks, PMOS cascode mirror at the top
CANDIDATE_A = _folded("A", "folded cascode with a PMOS cascode mirror, class-AB output, Miller compensation",
                      _first_stage("mirror_n", "IB", "source_p", "DA"))

# B: the mirror at the NMOS fold, fixed PMOS sources at the top
CANDIDATE_B = _folded("B", "folded cascode with an NMOS cascode mirror at the fold, class-AB output, "
                           "Miller compensation",
                      _first_stage("sink_n", "DA", "mirror_p", "VBP"))

# C: pair into an NMOS mirror, common-source NMOS output whose PMOS source
# follows the pair's other half, lead compensation
CANDIDATE_C = Topology(
    name="C",
    about="PMOS pair into an NMOS mirror, current-modulated output, lead compensation",
    template="write_amp_c.spice.j2",
    devices=(
        ("MB1",  "nmos", "mirror_n",  "IB",   "IB",   "VSS",  "VSS",  "ref"),
        ("MB3",  "nmos", "mirror_n",  "VBP",  "IB",   "VSS",  "VSS",  "leg"),
        ("MB2",  "pmos", "mirror_p",  "VBP",  "VBP",  "VDD",  "VDD",  "leg"),
        ("MT",   "pmos", "mirror_p",  "TAIL", "VBP",  "VDD",  "VDD",  "tail"),
        ("M1A",  "pmos", "pair",      "N1",   "INP",  "TAIL", "TAIL", "half"),
        ("M1B",  "pmos", "pair",      "DB",   "INN",  "TAIL", "TAIL", "half"),
        ("M3A",  "nmos", "load_n",    "N1",   "DB",   "VSS",  "VSS",  "half"),
        ("M3B",  "nmos", "load_n",    "DB",   "DB",   "VSS",  "VSS",  "half"),
        ("M5",   "nmos", "load_n",    "N5",   "DB",   "VSS",  "VSS",  "copy"),
        ("M8",   "pmos", "top_p",     "N5",   "N5",   "VDD",  "VDD",  "copy"),
        ("MOP",  "pmos", "top_p",     "OUT",  "N5",   "VDD",  "VDD",  "quiescent"),
        ("MON",  "nmos", "out_n",     "OUT",  "N1",   "VSS",  "VSS",  "quiescent"),
        ("MC",   "nmos", "lead",      "N1",   "VDD",  "NC",   "VSS",  "none"),
    ),
    miller=(("CC", "NC", 1.0),),
    lead=("MC", "NC"),
    currents=("leg", "tail", "copy", "quiescent"),
    groups=(
        ("bias from IB", ("MB1", "MB3", "MB2")),
        ("tail, pair with its well on the common source, and its NMOS mirror", ("MT", "M1A", "M1B", "M3A", "M3B")),
        ("output sink, and its source modulated by the pair's other half", ("MON", "M5", "M8", "MOP")),
        ("lead compensation", ("MC",)),
    ),
    output_p="MOP", output_n="MON", tail="MT", low_exempt=("MON",),
)

CANDIDATES = {topology.name: topology for topology in (CANDIDATE_A, CANDIDATE_B, CANDIDATE_C)}

# The return-bus follower: an NMOS source follower MF with its shunt MS, and
# a replica MR with MRS, one finger of each against the 'ratio' fingers of
# MF and MS at the same finger width. A PMOS pair into an NMOS mirror
# compares the replica's output with VREFW (INP), and a common-source NMOS
# MG with the PMOS source MGP drives the shared gate VG, a two-stage servo
# with its Miller capacitor CC from VG to the first stage. CG holds the gate
# and CD decouples the return bus (HAMAC design note, section 2.2.3 and
# figure 5).
FOLLOWER = Topology(
    name="S",
    about="servoed NMOS source follower with a shunt, a scaled replica and a two-stage servo",
    template="ret_buf_s.spice.j2",
    devices=(
        ("MB1",  "nmos", "sink_n",    "IB",   "IB",   "VSS",  "VSS",  "ref"),
        ("MB3",  "nmos", "sink_n",    "VBP",  "IB",   "VSS",  "VSS",  "leg"),
        ("MB2",  "pmos", "mirror_p",  "VBP",  "VBP",  "VDD",  "VDD",  "leg"),
        ("MT",   "pmos", "mirror_p",  "TAIL", "VBP",  "VDD",  "VDD",  "tail"),
        ("M1A",  "pmos", "pair",      "N1",   "INP",  "TAIL", "TAIL", "half"),
        ("M1B",  "pmos", "pair",      "DB",   "INN",  "TAIL", "TAIL", "half"),
        ("M3A",  "nmos", "load_n",    "N1",   "DB",   "VSS",  "VSS",  "half"),
        ("M3B",  "nmos", "load_n",    "DB",   "DB",   "VSS",  "VSS",  "half"),
        ("MG",   "nmos", "load_n",    "VG",   "N1",   "VSS",  "VSS",  "gate"),
        ("MGP",  "pmos", "mirror_p",  "VG",   "VBP",  "VDD",  "VDD",  "gate"),
        ("MF",   "nmos", "follower",  "VDD",  "VG",   "OUT",  "VSS",  "quiescent"),
        ("MS",   "nmos", "sink_n",    "OUT",  "IB",   "VSS",  "VSS",  "quiescent"),
        ("MR",   "nmos", "follower",  "VDD",  "VG",   "REP",  "VSS",  "replica"),
        ("MRS",  "nmos", "sink_n",    "REP",  "IB",   "VSS",  "VSS",  "replica"),
    ),
    miller=(("CC", "N1", 1.0),),
    lead=(),
    currents=("leg", "tail", "gate", "quiescent"),
    groups=(
        ("bias from IB", ("MB1", "MB3", "MB2")),
        ("servo: tail, pair with its well on the common source, NMOS mirror, and the gate stage",
         ("MT", "M1A", "M1B", "M3A", "M3B", "MG", "MGP")),
        ("follower and shunt", ("MF", "MS")),
        ("replica, one finger of each", ("MR", "MRS")),
    ),
    output_p="MF", output_n="MS", tail="MT",
    feedback="REP",
    grounded=(("CG", "VG", "cg"), ("CD", "OUT", "cd")),
    compensation_node="VG",
)

# every topology by name, as sizes.json names it
TOPOLOGIES = {**CANDIDATES, FOLLOWER.name: FOLLOWER}

# devices of the follower drawn as one finger of their partner's finger width
REPLICAS = {"MR": "MF", "MRS": "MS"}
