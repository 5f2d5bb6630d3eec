# ------------------------------------------------------------------------------
# prediction.py: gm/ID lookups against fresh ngspice operating points
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass
from pathlib import Path

from . import ToolError, decks
from . import kit as kitmod
from . import pending as pendingmod
from . import tables

LIMIT = 0.10
FIGURES = ("gm", "gds", "ft", "vdss")


@dataclass(frozen=True)
class Device:
    """One test device: total width in whole fingers, and its bias magnitudes."""
    name: str
    corner: str
    kind: str
    w_um: float
    fingers: int
    l_um: float
    vgs: float
    vds: float
    vsb: float


# Every device lies between grid points in L, finger width, VSB, VDS and
# VGS, and has more than one finger.
DEVICES = (
    Device("tt_n1",      "tt",      "nmos", 2.0,  2, 0.2,   0.4625, 0.625, 0.1),
    Device("tt_n2",      "tt",      "nmos", 12.0, 4, 0.47,  0.5125, 0.375, 0.3),
    Device("tt_p1",      "tt",      "pmos", 5.0,  2, 0.65,  0.5625, 0.475, 0.5),
    Device("tt_p2",      "tt",      "pmos", 2.1,  3, 0.3,   0.7125, 0.125, 0.7),
    Device("tt_n3",      "tt",      "nmos", 1.2,  3, 0.165, 0.9625, 0.075, 0.5),
    Device("ss_n1",      "ss",      "nmos", 7.0,  2, 1.0,   0.4875, 0.725, 0.1),
    Device("ss_n2",      "ss",      "nmos", 0.9,  2, 0.32,  0.6125, 0.275, 0.9),
    Device("ss_p1",      "ss",      "pmos", 9.0,  2, 0.7,   0.6625, 0.575, 0.3),
    Device("ss_p2",      "ss",      "pmos", 16.0, 2, 1.6,   0.4375, 0.925, 0.1),
    Device("ff_n1",      "ff",      "nmos", 3.4,  2, 0.2,   0.3875, 0.425, 0.3),
    Device("ff_n2",      "ff",      "nmos", 20.0, 4, 0.65,  0.5375, 0.225, 0.5),
    Device("ff_p1",      "ff",      "pmos", 1.8,  2, 0.47,  0.5875, 0.825, 0.1),
    Device("ff_p2",      "ff",      "pmos", 24.0, 3, 0.165, 0.8125, 0.325, 1.1),
    Device("sf_n1",      "sf",      "nmos", 4.0,  2, 0.3,   0.4125, 0.525, 0.7),
    Device("sf_n2",      "sf",      "nmos", 9.5,  2, 1.6,   0.6375, 1.025, 0.1),
    Device("sf_p1",      "sf",      "pmos", 2.8,  4, 0.2,   0.4625, 0.675, 0.3),
    Device("sf_p2",      "sf",      "pmos", 8.0,  2, 0.47,  0.7375, 0.175, 0.5),
    Device("fs_n1",      "fs",      "nmos", 4.8,  3, 0.65,  0.4375, 0.325, 0.5),
    Device("fs_n2",      "fs",      "nmos", 1.3,  2, 0.165, 0.5625, 0.875, 0.3),
    Device("fs_p1",      "fs",      "pmos", 12.0, 4, 1.0,   0.5125, 0.725, 0.1),
    Device("fs_p2",      "fs",      "pmos", 6.0,  2, 0.32,  0.6875, 0.425, 0.9),
    Device("fs_p3",      "fs",      "pmos", 3.0,  2, 0.2,   0.9125, 0.575, 0.3),
    Device("ss_cold_n1", "ss_cold", "nmos", 3.0,  2, 0.47,  0.2875, 0.475, 0.1),
    Device("ss_cold_n2", "ss_cold", "nmos", 7.0,  2, 0.3,   0.7125, 0.275, 0.3),
    Device("ss_cold_p1", "ss_cold", "pmos", 5.0,  2, 0.2,   0.8375, 0.325, 0.3),
    Device("ss_cold_p2", "ss_cold", "pmos", 2.1,  3, 1.0,   0.3375, 0.625, 0.1),
)

# PSP values behind the figures of a fresh operating point
OP_VALUES = ("gm", "gds", "cgg", "cgsol", "cgdol", "vdss")


class PredictionError(ToolError):
    pass


def deck(corner, devices, kit):
    """One operating point of every test device of a corner, printed as figures."""
    chosen = tables.corner_of(corner)
    lines = [f"gm/ID prediction, {corner}", kit.model_lines(chosen.process)[0],
             f".temp {chosen.temp_c:g}", ""]
    for index, device in enumerate(devices):
        sign = 1 if device.kind == "nmos" else -1
        lines += [
            f"vg{index} g{index} 0 {sign * device.vgs:g}",
            f"vd{index} d{index} 0 {sign * device.vds:g}",
            f"vb{index} b{index} 0 {-sign * device.vsb:g}",
            f"x{index} d{index} g{index} 0 b{index} {kitmod.DEVICES[device.kind]} "
            f"w={device.w_um:g}u l={device.l_um:g}u ng={device.fingers}",
        ]
    lines += ["", ".control", "set num_threads=1", "op"]
    for index, device in enumerate(devices):
        for value in OP_VALUES:
            lines += [f"let v = {tables.probe(device.kind, f'x{index}', value)}",
                      f"echo \"op.{device.name}.{value} = $&v\""]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def simulate(devices, folder, kit=None, timeout_s=600):
    """Fresh figures of every device, one ngspice run a corner."""
    kit = kit or kitmod.load()
    found = {}
    for corner in sorted({device.corner for device in devices}):
        chosen = [device for device in devices if device.corner == corner]
        run = Path(folder) / corner
        run.mkdir(parents=True, exist_ok=True)
        (run / "op.sp").write_text(deck(corner, chosen, kit))
        kit.place_spiceinit(run)
        try:
            status, text = decks.ngspice("op.sp", run, kit.environment(), timeout_s)
        except decks.DeckError as error:
            raise PredictionError(str(error)) from None
        if status != 0:
            raise PredictionError(f"{corner}: ngspice exited with {status}; see {run / 'op.log'}")
        found.update(figures(text, chosen))
    return found


def figures(log, devices):
    """gm, gds, fT and vdss of each device from an operating-point log; anything amiss fails."""
    printed, problems = decks.parse(log)
    if problems:
        raise PredictionError(f"operating-point log: {problems[0]}")
    found = {}
    for device in devices:
        op = {}
        for value in OP_VALUES:
            key = f"op.{device.name}.{value}"
            if key not in printed:
                raise PredictionError(f"the log lacks {key}")
            op[value] = printed[key]
        gate = op["cgg"] + op["cgsol"] + op["cgdol"]
        if not gate > 0:
            raise PredictionError(f"{device.name}: the gate capacitance is {gate:g}, so fT is undefined")
        found[device.name] = {"gm": op["gm"], "gds": op["gds"], "ft": op["gm"] / (2 * math.pi * gate),
                              "vdss": op["vdss"]}
    return found


def predict(devices, folder="build/tables", kit=None):
    """gm, gds, fT and vdss of every device from the tables."""
    loaded, found = {}, {}
    for device in devices:
        if device.corner not in loaded:
            loaded[device.corner] = tables.load(device.corner, folder, kit)
        point = loaded[device.corner].lookup(device.kind, device.w_um, device.l_um, device.vgs,
                                             device.vds, device.vsb, device.fingers)
        found[device.name] = {"gm": point["gm"], "gds": point["gds"], "ft": point.ft_hz, "vdss": point["vdss"]}
    return found


def errors(predicted, simulated):
    """Relative error of each figure of each device, lookup against simulation."""
    if set(predicted) != set(simulated):
        unmatched = sorted(set(predicted) ^ set(simulated))
        raise PredictionError(f"devices without both a prediction and a simulation: {', '.join(unmatched)}")
    found = {}
    for name, fresh in simulated.items():
        found[name] = {}
        for figure in FIGURES:
            if figure not in fresh or figure not in predicted[name]:
                raise PredictionError(f"{name}: {figure} is missing")
            reference = fresh[figure]
            if not reference > 0:
                raise PredictionError(f"{name}: simulated {figure} is {reference}, not a positive value")
            found[name][figure] = predicted[name][figure] / reference - 1
    return found


def worst(found):
    """(device, figure, error) of the largest error in magnitude."""
    if not found:
        raise PredictionError("no error to judge")
    return max(((name, figure, error) for name, figures in found.items()
                for figure, error in figures.items()), key=lambda item: abs(item[2]))


def misses(found, limit=LIMIT):
    return {name: figures for name, figures in found.items()
            if any(abs(error) > limit for error in figures.values())}


def report(found):
    lines = [f"{'device':10s} {'gm':>8s} {'gds':>8s} {'fT':>8s} {'vdss':>8s}"]
    for name, figures in found.items():
        lines.append(f"{name:10s} " + " ".join(f"{100 * figures[figure]:+7.2f}%" for figure in FIGURES))
    name, figure, error = worst(found)
    lines.append(f"worst: {name} {figure} {100 * error:+.2f}% (limit {100 * LIMIT:.0f}%)")
    return "\n".join(lines)


def listed(pending):
    """Devices whose miss signoff/pending lists, from rows llascasizer:gmid_prediction:DEVICE."""
    return {parts[0] for parts in pendingmod.rows(pending, "llascasizer:gmid_prediction:", (None,),
                                                  "a device name", PredictionError)}


def judge(found, listed_names, limit=LIMIT):
    """Unlisted misses, and listed devices that no longer miss."""
    missed = misses(found, limit)
    unlisted = sorted(set(missed) - listed_names)
    stale = sorted(set(listed_names) - set(missed))
    return unlisted, stale


def drawn(count, seed, corner):
    """A random draw of devices inside the grid, for a score and not a gate."""
    import random
    draw = random.Random(seed)
    grid = tables.GRID
    found = []
    for index in range(count):
        l_um = math.exp(draw.uniform(math.log(grid["l_um"][0]), math.log(grid["l_um"][-1])))
        wf_um = math.exp(draw.uniform(math.log(grid["wf_um"][0]), math.log(grid["wf_um"][-1])))
        fingers = draw.choice((1, 2, 3, 4))
        found.append(Device(f"{corner}_d{index}", corner, draw.choice(tables.KINDS),
                            round(wf_um * fingers, 4), fingers, round(l_um, 4),
                            round(draw.uniform(0.25, 1.2), 4), round(draw.uniform(0.005, 1.2), 4),
                            round(draw.uniform(0.0, 1.2), 4)))
    return found


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="llascasizer prediction")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--out", default="build/prediction")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--draw", type=int, default=0, help="score a random draw of this many devices instead")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--corner", default="tt", choices=list(tables.CORNERS))
    args = parser.parse_args(argv)

    kit = kitmod.load()
    chosen = drawn(args.draw, args.seed, args.corner) if args.draw else list(DEVICES)
    found = errors(predict(chosen, args.tables, kit), simulate(chosen, args.out, kit))
    print(report(found))
    if args.draw:
        missed = misses(found)
        print(f"score: {len(chosen) - len(missed)} of {len(chosen)} drawn devices within "
              f"{100 * LIMIT:.0f}% (seed {args.seed}, {args.corner})")
        return 0
    unlisted, stale = judge(found, listed(args.pending))
    for name in unlisted:
        print(f"gm/ID prediction: {name} misses {100 * LIMIT:.0f}% and signoff/pending does not list it")
    for name in stale:
        print(f"gm/ID prediction: {name} is listed as a miss in signoff/pending but is within {100 * LIMIT:.0f}%")
    return 1 if unlisted or stale else 0
