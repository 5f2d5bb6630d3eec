# ------------------------------------------------------------------------------
# sizer.py: switch sizes of sca_cell from the specification file
# ------------------------------------------------------------------------------
import argparse
import dataclasses
import math
import time
from dataclasses import dataclass
from pathlib import Path

from . import amplifier as amp
from . import kit as kitmod
from . import settling
from . import sizes as sizemod
from . import spec as specmod
from . import switches as sw
from . import tables as tablemod
from . import topology as topologies
from . import writepath
from .sizes import CellSizes, Mos, SizeError

ROOT = Path(__file__).resolve().parent.parent

# skewed corners searched beside the sign-off corners of the limits file
EXTRA_CORNERS = ("sf", "fs")
CAP_SECTIONS = {"typ": "cap_typ", "wcs": "cap_wcs", "bcs": "cap_bcs"}

# levels at which Ron(S1) is tabulated over the input range
RON_LEVELS = 11


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    table: object
    cs_f: float


class Sizer:
    def __init__(self, spec, kit, table_dir="build/tables"):
        self.spec = spec
        self.vdd = spec.vdd
        self.unit_um = spec["cs.unit_um"]

        unit_f = CellSizes(spec.variant, 1, self.unit_um, {}).cs_f(kit)
        self.units = max(1, round(spec["cs.value_pf"] * 1e-12 / unit_f))
        if abs(self.units * unit_f / (spec["cs.value_pf"] * 1e-12) - 1) > 0.1:
            raise SizeError(f"{spec.path}: {spec['cs.value_pf']:g} pF is not within 10 % of a whole "
                            f"number of {self.unit_um:g} um units ({unit_f * 1e15:.1f} fF each)")

        # sign-off corners at their limits-file temperatures, then the skewed ones
        wanted = [(corner.name, corner.process, corner.temp_c, corner.cap) for corner in spec.corners]
        wanted += [(name, name, tablemod.CORNERS[name].temp_c, "typ") for name in EXTRA_CORNERS]
        self.corners = []
        for name, process, temp_c, cap in wanted:
            table = tablemod.load(process, table_dir, kit)
            if table.temp_c != temp_c:
                raise SizeError(f"corner {name} is at {temp_c:g} C, but the {process} table is at {table.temp_c:g} C")
            if cap not in CAP_SECTIONS:
                raise SizeError(f"corner {name} names the capacitor corner '{cap}'")
            cs_f = CellSizes(spec.variant, self.units, self.unit_um, {}).cs_f(kit, CAP_SECTIONS[cap])
            self.corners.append(Corner(name, process, temp_c, table, cs_f))
        self.signoff = [corner for corner in self.corners if corner.name not in EXTRA_CORNERS]
        self.typical_cs_f = CellSizes(spec.variant, self.units, self.unit_um, {}).cs_f(kit, CAP_SECTIONS["typ"])

        # The size searches try the slowest corner first, so that most trial
        # sizes are refused after one corner.
        probe = Mos("nmos", 1.0, 1, spec["switches.l_um"])
        self.search = sorted(self.corners, key=lambda corner: -corner.cs_f * sw.ron(
            corner.table, [probe], spec["levels.vret_v"], self.vdd))

    # --------------------------------------------------------------------------
    # evaluation of one size
    # --------------------------------------------------------------------------
    def ron_worst(self, devices, corner, low, high):
        step = self.spec["switches.level_step_mv"] * 1e-3
        return sw.worst_level(lambda level: sw.ron(corner.table, devices, level, self.vdd), low, high, step)

    def off_capacitance(self, devices, corner, level):
        return sum(sw.off_capacitance(corner.table, mos, level, self.vdd) for mos in devices)

    def cser(self, corner):
        cp = self.spec["read.cp_pf"] * 1e-12
        return corner.cs_f * cp / (corner.cs_f + cp)

    def candidates(self, kinds):
        """Trial sizes of each finger count, narrowest finger first."""
        step = self.spec["switches.step_um"]
        least = math.ceil(sizemod.W_FINGER_MIN_UM / step - 1e-9) * step
        count = int(math.floor((self.spec["switches.max_finger_um"] - least) / step + 1e-9)) + 1
        widths = [round(least + index * step, 4) for index in range(count)]
        length = self.spec["switches.l_um"]
        for fingers in range(1, self.spec["switches.max_fingers"] + 1):
            yield fingers, [[Mos(kind, width, fingers, length) for kind in kinds] for width in widths]

    def smallest(self, name, kinds, meets, cost, need):
        """Device set of least cost that meets its share, searched over finger counts."""
        found = []
        for fingers, sizes in self.candidates(kinds):
            if not meets(sizes[-1]):
                continue
            low, high = 0, len(sizes) - 1
            while low < high:
                middle = (low + high) // 2
                if meets(sizes[middle]):
                    high = middle
                else:
                    low = middle + 1
            found.append((cost(sizes[low]), fingers, sizes[low]))
        if not found:
            widest = self.spec["switches.max_finger_um"]
            most = self.spec["switches.max_fingers"]
            raise SizeError(f"{name}: no size up to {most} fingers of {widest:g} um meets {need}")
        # equal costs up to rounding go to the fewest fingers
        least = min(item[0] for item in found)
        return min((item for item in found if item[0] - least <= 1e-9 * abs(least)), key=lambda item: item[1])[2]

    # --------------------------------------------------------------------------
    # the four switches
    # --------------------------------------------------------------------------
    def size(self):
        spec = self.spec
        vret, vcmr = spec["levels.vret_v"], spec["levels.vcmr_v"]
        tau = spec["track.tau_ns"] * 1e-9
        switch_tau = spec["read.switch_tau_ns"] * 1e-9
        tt = next(corner for corner in self.corners if corner.process == "tt")

        def width(devices):
            return sum(mos.w_um for mos in devices)

        def charge(level):
            return lambda devices: sum(sw.released_charge(tt.table, mos, level, self.vdd) for mos in devices)

        # S2 at the return-bus level, for its share of the cell time constant
        share2 = spec["track.s2_share"] * tau
        s2 = self.smallest("S2", ("nmos",),
                           lambda devices: all(sw.ron(c.table, devices, vret, self.vdd) * c.cs_f <= share2
                                               for c in self.search),
                           charge(vret), f"Ron x Cs <= {share2 * 1e9:.3f} ns at {vret:g} V")

        # S4 at VCMR, for its share of the read switch term
        share4 = spec["read.s4_share"] * switch_tau
        s4 = self.smallest("S4", ("nmos",),
                           lambda devices: all(sw.ron(c.table, devices, vcmr, self.vdd) * self.cser(c) <= share4
                                               for c in self.search),
                           charge(vcmr), f"Ron x Cser <= {share4 * 1e9:.3f} ns at {vcmr:g} V")

        # S3 for the rest of the read switch term at its worst output level
        out_low, out_high = spec.vout_range
        ron4 = {c.name: sw.ron(c.table, s4, vcmr, self.vdd) for c in self.corners}
        s3 = self.smallest("S3", ("nmos", "pmos"),
                           lambda devices: all((self.ron_worst(devices, c, out_low, out_high)[1] + ron4[c.name])
                                               * self.cser(c) <= switch_tau for c in self.search),
                           width, f"(Ron3 + Ron4) x Cser <= {switch_tau * 1e9:.3f} ns over "
                                  f"{out_low:.2f} V to {out_high:.2f} V")

        # S1 for the rest of the cell time constant at its worst input level
        in_low, in_high = spec.vin_range
        target = (1 - spec["track.margin"]) * tau
        ron2 = {c.name: sw.ron(c.table, s2, vret, self.vdd) for c in self.corners}
        s1 = self.smallest("S1", ("nmos", "pmos"),
                           lambda devices: all(self.track_tau(devices, s2, s3, s4, c, ron2[c.name])[1] <= target
                                               for c in self.search),
                           width, f"a cell time constant <= {target * 1e9:.3f} ns over "
                                  f"{in_low:.2f} V to {in_high:.2f} V")

        switches = {"s1": {mos.kind: mos for mos in s1}, "s2": {"nmos": s2[0]},
                    "s3": {mos.kind: mos for mos in s3}, "s4": {"nmos": s4[0]}}
        return CellSizes(spec.variant, self.units, self.unit_um, switches)

    def track_tau(self, s1, s2, s3, s4, corner, ron2=None):
        """Worst level and cell time constant with S1 and S2 closed.

        The capacitors of the open S3 and S4 and the plate sides of S1 and
        S2 load the plates, each through the resistance between it and a
        driven node.
        """
        in_low, in_high = self.spec.vin_range
        vret = self.spec["levels.vret_v"]
        rout = self.spec["track.rout_ohm"]
        if ron2 is None:
            ron2 = sw.ron(corner.table, s2, vret, self.vdd)
        level, ron1 = self.ron_worst(s1, corner, in_low, in_high)
        plate_sig = self.off_capacitance(list(s1) + list(s3), corner, level)
        plate_ref = self.off_capacitance(list(s2) + list(s4), corner, vret)
        tau = (ron1 + ron2 + rout) * corner.cs_f + ron1 * plate_sig + (ron2 + rout) * plate_ref
        return level, tau

    # --------------------------------------------------------------------------
    # predicted figures
    # --------------------------------------------------------------------------
    def predict(self, cell):
        spec = self.spec
        vret, vcmr = spec["levels.vret_v"], spec["levels.vcmr_v"]
        edge = spec["timing.gate_edge_ps"] * 1e-12
        s1, s2 = list(cell.switches["s1"].values()), list(cell.switches["s2"].values())
        s3, s4 = list(cell.switches["s3"].values()), list(cell.switches["s4"].values())
        in_low, in_high = spec.vin_range
        out_low, out_high = spec.vout_range
        ranges = {"s1": (s1, in_low, in_high), "s2": (s2, vret, vret),
                  "s3": (s3, out_low, out_high), "s4": (s4, vcmr, vcmr)}

        figures = {"corners": {}, "switches": {}, "track": {}, "read": {}, "s2_injection": {},
                   "fault_s1_first": {}}
        for corner in self.corners:
            figures["corners"][corner.name] = {"process": corner.process, "temp_c": corner.temp_c,
                                               "cs_pf": corner.cs_f * 1e12,
                                               "mim_scale": corner.cs_f / self.typical_cs_f,
                                               "signoff": corner in self.signoff}
            for name, (devices, low, high) in ranges.items():
                level, ron = self.ron_worst(devices, corner, low, high)
                bus = max(self.off_capacitance(devices, corner, low), self.off_capacitance(devices, corner, high))
                released = sum(sw.released_charge(corner.table, mos, level, self.vdd) for mos in devices)
                figures["switches"].setdefault(name, {})[corner.name] = {
                    "worst_level_v": level, "ron_ohm": ron, "bus_ff": bus * 1e15,
                    "released_fc": released * 1e15}
            levels = [in_low + (in_high - in_low) * index / (RON_LEVELS - 1) for index in range(RON_LEVELS)]
            figures["switches"]["s1"][corner.name]["ron_curve"] = [
                [level, sw.ron(corner.table, s1, level, self.vdd)] for level in levels]

            level, tau = self.track_tau(s1, s2, s3, s4, corner)
            figures["track"][corner.name] = {"worst_level_v": level, "tau_ns": tau * 1e9}
            ron3 = figures["switches"]["s3"][corner.name]["ron_ohm"]
            ron4 = figures["switches"]["s4"][corner.name]["ron_ohm"]
            figures["read"][corner.name] = {"cser_pf": self.cser(corner) * 1e12,
                                            "switch_tau_ns": (ron3 + ron4) * self.cser(corner) * 1e9}

            # step that S2 leaves on Cs as it opens, with S1 holding the middle of the range
            middle = (in_low + in_high) / 2
            load = corner.cs_f + self.off_capacitance(s2 + s4, corner, vret)
            step = sw.opening_step(corner.table, s2, vret, self.vdd, load,
                                   sw.ron(corner.table, s1, middle, self.vdd), edge, spec["track.rout_ohm"])
            figures["s2_injection"][corner.name] = {"write_level_v": middle, "injected_fc": step * load * 1e15,
                                                    "step_mv": -step * 1e3}

        for corner in self.signoff:
            figures["fault_s1_first"][corner.name] = self.s1_first(s1, s2, s3, corner)

        figures["track"]["target_ns"] = (1 - spec["track.margin"]) * spec["track.tau_ns"]
        figures["track"]["budget_ns"] = spec["track.tau_ns"]
        figures["read"]["budget_ns"] = spec["read.switch_tau_ns"]
        return figures

    def s1_first(self, s1, s2, s3, corner):
        """Read error and INL with S1 opened before S2 (design review R2).

        S2 still holds the reference plate through the return bus, so the
        charge that S1 leaves on the signal plate stays on Cs and reaches the
        read value. The written levels are the ramp of the inl bench, one a
        cell, and the write bus is taken as an ideal source.
        """
        vret = self.spec["levels.vret_v"]
        edge = self.spec["timing.gate_edge_ps"] * 1e-12
        far = sw.ron(corner.table, s2, vret, self.vdd) + self.spec["track.rout_ohm"]
        levels = self.spec.ramp_levels
        errors = []
        for level in levels:
            load = corner.cs_f + self.off_capacitance(list(s1) + list(s3), corner, level)
            errors.append(sw.opening_step(corner.table, s1, level, self.vdd, load, far, edge))
        inl = sw.inl(levels, errors)
        return {"error_low_mv": errors[0] * 1e3, "error_high_mv": errors[-1] * 1e3,
                "inl_mv": inl * 1e3, "inl_pct": inl / self.spec.params["range_v"] * 100}


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def report(cell, figures):
    lines = [f"sizes of sca_cell, {cell.variant}: Cs = {cell.units} x {cell.unit_um:g} um units"]
    for name, devices in cell.switches.items():
        text = ", ".join(f"{mos.kind} {mos.fingers} x {mos.w_finger_um:g} um / {mos.l_um:g} um"
                         for mos in devices.values())
        lines.append(f"  {name.upper()}  {text}")
    lines.append("corner  S1 ohm @ V      S2 ohm  S3 ohm @ V      S4 ohm  tau ns  read ns  S2 step mV")
    for corner, values in figures["corners"].items():
        s = {name: figures["switches"][name][corner] for name in ("s1", "s2", "s3", "s4")}
        lines.append(f"{corner:<6}  {s['s1']['ron_ohm']:6.0f} @ {s['s1']['worst_level_v']:.3f}  "
                     f"{s['s2']['ron_ohm']:6.0f}  {s['s3']['ron_ohm']:6.0f} @ {s['s3']['worst_level_v']:.3f}  "
                     f"{s['s4']['ron_ohm']:6.0f}  {figures['track'][corner]['tau_ns']:6.3f}  "
                     f"{figures['read'][corner]['switch_tau_ns']:7.3f}  "
                     f"{figures['s2_injection'][corner]['step_mv']:10.2f}")
    lines.append("S1 opened before S2 (design review R2): INL of the 16-level ramp")
    for corner, values in figures["fault_s1_first"].items():
        lines.append(f"  {corner:<4} {values['inl_mv']:.3f} mV ({values['inl_pct']:.4f} %), error "
                     f"{values['error_low_mv']:+.2f} mV at the low end, {values['error_high_mv']:+.2f} mV at the high end")
    return "\n".join(lines)


def resize(spec, kit, table_dir, cell, ret_entry):
    """The switches sized again with the follower's own output impedance in place of track.rout_ohm.

    The impedance is the largest of the sign-off corners at the frequency of
    writepath.ZOUT_HZ with every S2 open. The sizes found, or the reason
    none was found, are returned beside those in use.
    """
    rout = max(values["zout_ohm"] for values in ret_entry["predicted"].values())
    moved = dataclasses.replace(spec, values=dict(spec.values, **{"track.rout_ohm": rout}))
    result = {"rout_ohm": rout, "assumed_ohm": spec["track.rout_ohm"], "zout_hz": writepath.ZOUT_HZ}
    try:
        again = Sizer(moved, kit, table_dir).size()
    except SizeError as error:
        result["refused"] = str(error)
        return result
    result["switches"] = {name: {kind: {"w_finger_um": mos.w_finger_um, "fingers": mos.fingers}
                                 for kind, mos in devices.items()} for name, devices in again.switches.items()}
    result["same"] = all(again.switches[name][kind].w_um == mos.w_um for name, devices in cell.switches.items()
                         for kind, mos in devices.items())
    return result


def listed_misses(path, variant):
    """Figures of the rows llascasizer:size:VARIANT:FIGURE of the open-items list."""
    from . import pending
    rows = pending.rows(path, "llascasizer:size:", (None, None), "a variant and a figure", SizeError)
    return frozenset(figure for name, figure in rows if name == variant)


def simulator(spec, kit, cell, folder, jobs):
    """The last stage's runs of the variant's write and loop benches, with its own cell."""
    from . import laststage, netlist
    benches = {name: netlist.bench(name, spec) for name in laststage.BENCHES}
    return laststage.Simulator(spec, kit, benches, folder, jobs, {"sca_cell": netlist.sca_cell(cell, kit, "last stage")})


def run(spec_path, build="build", table_dir="build/tables", root=None, kit=None, candidates=None, vin_low=None,
        jobs=1, model_only=False, pending_path=None):
    root = Path(root or ROOT)
    spec = specmod.load(spec_path, root)
    if vin_low is not None:
        spec = spec.with_floor(vin_low)
    kit = kit or kitmod.load()
    listed = listed_misses(pending_path or root / "signoff" / "pending", spec.variant)
    sizer = Sizer(spec, kit, table_dir)
    cell = sizer.size()
    figures = sizer.predict(cell)
    corners = tuple(corner.name for corner in spec.corners)
    simulate = None if model_only else simulator(spec, kit, cell, Path(build) / spec.variant / "stage", jobs)
    blocks = writepath.size_blocks(spec, figures, kit, table_dir, corners, candidates, simulate, listed,
                                   record_path=Path(build) / spec.variant / "stage" / "record.json")
    blocks["ret_buf"]["switches_again"] = resize(spec, kit, table_dir, cell, blocks["ret_buf"])
    designs = {name: amp.design_from(name, blocks[name]) for name in ("write_amp", "ret_buf")}
    tables = {name: tablemod.load(name, table_dir, kit) for name in corners}
    steps = settling.predict(spec, figures, designs, tables, corners)
    generator = f"llascasizer size {spec_path}" + ("" if vin_low is None else f" --vin-low {vin_low:g}") \
        + ("" if candidates is None or list(candidates) == list(topologies.CANDIDATES)
           else f" --candidates {','.join(candidates)}") + (" --model-only" if model_only else "")
    path = sizemod.write_json(sizemod.json_path(spec.variant, build), cell, generator, figures, blocks, steps)
    return path, cell, figures, blocks, steps


def main(argv):
    parser = argparse.ArgumentParser(prog="llascasizer size")
    parser.add_argument("spec", help="specification file, specs/VARIANT.toml")
    parser.add_argument("--build", default="build")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--vin-low", type=float, metavar="V",
                        help="size with the input range from V instead, VCMR moved with it (range study)")
    parser.add_argument("--candidates", default=",".join(topologies.CANDIDATES),
                        help="write amplifier candidates to search, e.g. A,C")
    parser.add_argument("--jobs", type=int, default=1, help="ngspice runs at once in the last stage")
    parser.add_argument("--model-only", action="store_true",
                        help="keep the first usable designs of the model without the last stage's benches, "
                             "for designs that never reach sign-off")
    parser.add_argument("--pending", metavar="PATH", help="open-items list (default: signoff/pending)")
    args = parser.parse_args(argv)
    names = [name for name in args.candidates.split(",") if name]
    unknown = [name for name in names if name not in topologies.CANDIDATES]
    if unknown or not names:
        parser.error(f"--candidates names no candidate among {', '.join(topologies.CANDIDATES)}")
    if args.jobs < 1:
        parser.error("--jobs must be at least 1")
    start = time.monotonic()
    path, cell, figures, blocks, steps = run(args.spec, args.build, args.tables, candidates=names,
                                             vin_low=args.vin_low, jobs=args.jobs, model_only=args.model_only,
                                             pending_path=args.pending)
    print(report(cell, figures))
    print(writepath.report(blocks))
    print(settling.report(steps))
    print(f"wrote {path} ({time.monotonic() - start:.1f} s)")
    return 0
