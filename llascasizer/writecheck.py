# ------------------------------------------------------------------------------
# writecheck.py: write-path predictions against one simulation at ss
# ------------------------------------------------------------------------------
import json
import math
import time
from pathlib import Path

import numpy as np

from . import VARIANTS, ToolError, decks
from . import kit as kitmod
from . import amplifier as amp
from . import loopgain
from . import tables
from . import pending as pendingmod
from . import sizes as sizemod
from . import spec as specmod

ROOT = Path(__file__).resolve().parent.parent

CORNER = "ss"

# largest relative error of each figure, prediction against simulation
LIMIT = 0.20
FIGURES = {
    "write_slew":     ("write_amp", "slew_ns",       "ns"),
    "write_tau":      ("write_amp", "tau_ns",        "ns"),
    "write_pm":       ("write_amp", "pm_deg",        "deg"),
    "return_zout":    ("ret_buf",   "zout_ohm",      "ohm"),
    "return_pm_open": ("ret_buf",   "pm_open_deg",   "deg"),
    "return_pm_closed": ("ret_buf", "pm_closed_deg", "deg"),
}
PENDING_PREFIX = "llascasizer:write_model:"

CELLS = 16
STEP_AT_NS = 5.0
EDGE_PS = 100
STOP_NS = 40.0
TMAX_PS = 20
ZOUT_HZ = 100e6
TIMEOUT_S = 600
DECKS = ("step.sp", "bandwidth.sp", "impedance.sp", "loop_write.sp", "loop_closed.sp", "loop_open.sp")

# loop-gain files of the three broken loops
LOOPS = {"write_pm": "loop_write.txt", "return_pm_closed": "loop_closed.txt", "return_pm_open": "loop_open.txt"}


class WriteCheckError(ToolError):
    pass


# ------------------------------------------------------------------------------
# the deck
# ------------------------------------------------------------------------------
def _row(prefix, write_bus, return_bus, connected):
    """16 cells on one write bus and one return bus, the first one connected when asked.

    The plates of an open cell float, so each gets a nodeset, or the
    operating point fails its gmin steps.
    """
    lines = []
    for index in range(CELLS):
        on = connected and index == 0
        gates = "vdd 0 vdd" if on else "0 vdd 0"
        lines.append(f"x{prefix}c{index} {write_bus} {return_bus} cmr cmr {gates} 0 vdd 0 vdd 0 sca_cell")
        if not on:
            lines.append(f".nodeset v(x{prefix}c{index}.sig)={{level_mid}} v(x{prefix}c{index}.ref)={{level_ret}}")
    return lines


# inner nodes of each amplifier that get a nodeset from the model
INNER = ("TAIL", "FA", "FB", "DA", "SA", "SB", "GN", "GP", "VBP", "VCN", "VCP", "VABN", "VABP")


def _copy(prefix, broken, connected, vin):
    """One write path with the loop of one block broken by an L-C break."""
    write, ret = f"{prefix}wb", f"{prefix}ret"
    write_inn, ret_inn = write, ret
    lines = []
    if broken == "write_amp":
        write_inn = f"{prefix}winn"
        lines += [f"l{prefix}w {write} {write_inn} 1t", f"c{prefix}w {write_inn} {prefix}inj 1",
                  f"v{prefix}inj {prefix}inj 0 dc 0 ac 1"]
    elif broken == "ret_buf":
        ret_inn = f"{prefix}rinn"
        lines += [f"l{prefix}r {ret} {ret_inn} 1t", f"c{prefix}r {ret_inn} {prefix}inj 1",
                  f"v{prefix}inj {prefix}inj 0 dc 0 ac 1"]
    lines += [f"x{prefix}write {vin} {write_inn} {write} ibw vdd 0 write_amp",
              f"x{prefix}return vrefw {ret_inn} {ret} ibr vdd 0 ret_buf"]
    for instance, block in ((f"x{prefix}write", "write_amp"), (f"x{prefix}return", "ret_buf")):
        lines += [f".nodeset v({instance}.{node.lower()})={{{block}_{node.lower()}}}" for node in INNER]
    return lines + _row(prefix, write, ret, connected)


def _head(spec, model_lines, temp_c, title, nodes):
    low, high = spec.vin_range
    return [
        title,
        *model_lines,
        ".include sca_cell.spice",
        ".include write_amp.spice",
        ".include ret_buf.spice",
        f".temp {temp_c:g}",
        "",
        f"vdd vdd 0 {spec.vdd:g}",
        f"vrefw vrefw 0 {spec['levels.vret_v']:g}",
        f"vcmr cmr 0 {spec['levels.vcmr_v']:g}",
        "ibw vdd ibw 10u",
        "ibr vdd ibr 10u",
        f"vmid mid 0 dc {(low + high) / 2:g}",
        f".param level_mid = {(low + high) / 2:g}",
        f".param level_ret = {spec['levels.vret_v']:g}",
        *[f".param {block}_{node.lower()} = {value:.4f}" for block, values in nodes.items()
          for node, value in values.items()],
    ]


def step_deck(spec, model_lines, temp_c, nodes):
    """Full-range step of the write amplifier with one cell tracking.

    The rate is taken between 30 % and 70 % of the step, because the input
    pair's gate capacitance throws the bus up by tens of millivolts at the
    input edge, faster than any slew.
    """
    low, high = spec.vin_range
    step, edge = STEP_AT_NS * 1e-9, EDGE_PS * 1e-12
    lines = _head(spec, model_lines, temp_c, "writecheck step: slew of the write amplifier at ss", nodes)
    lines += [
        f"vstep step 0 pwl(0 {low:g} {step:g} {low:g} {step + edge:g} {high:g})",
        *_copy("s", None, True, "step"),
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {STOP_NS:g}n 0 {TMAX_PS:g}p",
        f"meas tran lower when v(swb)={low + 0.3 * (high - low):g} rise=last",
        f"meas tran upper when v(swb)={low + 0.7 * (high - low):g} rise=last",
        "let rate = 0.4 * {:g} / (upper - lower)".format(high - low),
        "echo \"write.rate_v_per_s = $&rate\"",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# One AC deck a copy: five copies in one deck failed their operating point
# in every gmin and source step, while each alone converges.
AC_COPIES = {
    "bandwidth.sp": ("b", None, True, "drive", [
        "let closed = mag(v(bwb))",
        "let target = closed[0] * 0.7071068",
        "meas ac corner when closed=$&target fall=1",
        "echo \"write.f3db_hz = $&corner\""]),
    "impedance.sp": ("z", None, False, "mid", [
        "let zmag = mag(v(zret))",
        f"meas ac zout find zmag at={ZOUT_HZ:g}",
        "echo \"return.zout_ohm = $&zout\""]),
    "loop_write.sp": ("w", "write_amp", True, "mid", [
        "let tw = -v(wwb)/v(wwinn)", f"wrdata {LOOPS['write_pm']} tw", "echo \"loop.write_written = 1\""]),
    "loop_closed.sp": ("k", "ret_buf", True, "mid", [
        "let tk = -v(kret)/v(krinn)", f"wrdata {LOOPS['return_pm_closed']} tk", "echo \"loop.closed_written = 1\""]),
    "loop_open.sp": ("o", "ret_buf", False, "mid", [
        "let to = -v(oret)/v(orinn)", f"wrdata {LOOPS['return_pm_open']} to", "echo \"loop.open_written = 1\""]),
}


def ac_deck(spec, model_lines, temp_c, nodes, name):
    """One copy of the write path in an AC run."""
    low, high = spec.vin_range
    prefix, broken, connected, vin, control = AC_COPIES[name]
    lines = _head(spec, model_lines, temp_c, f"writecheck {name}: one write path at ss", nodes)
    lines += [f"vdrive drive 0 dc {(low + high) / 2:g} ac 1", *_copy(prefix, broken, connected, vin)]
    if prefix == "z":
        lines.append("iz 0 zret dc 0 ac 1")
    lines += ["", ".control", "set num_threads=1", "ac dec 20 1 10g", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# judging
# ------------------------------------------------------------------------------
def simulated(printed, run, range_v):
    for name in ("write.rate_v_per_s", "write.f3db_hz", "return.zout_ohm"):
        if name not in printed or not printed[name] > 0:
            raise WriteCheckError(f"the run printed no positive {name}")
    found = {
        "write_slew": range_v / printed["write.rate_v_per_s"] * 1e9,
        "write_tau": 1 / (2 * math.pi * printed["write.f3db_hz"]) * 1e9,
        "return_zout": printed["return.zout_ohm"],
    }
    for figure, name in LOOPS.items():
        frequency, gain = loopgain.read(Path(run) / name)
        found[figure] = loopgain.margin(frequency, gain, source=name).pm_deg
    return found


def predictions(blocks, corner=CORNER):
    found = {}
    for figure, (block, key, _) in FIGURES.items():
        try:
            value = blocks[block]["predicted"][corner][key]
        except (KeyError, TypeError):
            raise WriteCheckError(f"sizes.json lacks the prediction {block} {key} at {corner}") from None
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise WriteCheckError(f"sizes.json: prediction {block} {key} at {corner} is {value!r}")
        found[figure] = float(value)
    return found


def errors(predicted, found):
    result = {}
    for figure in FIGURES:
        if figure not in predicted or figure not in found:
            raise WriteCheckError(f"figure {figure} is missing")
        if not found[figure] > 0:
            raise WriteCheckError(f"simulated {figure} is {found[figure]!r}")
        result[figure] = predicted[figure] / found[figure] - 1
    return result


def misses(found_errors, limit=LIMIT):
    return sorted(figure for figure, error in found_errors.items() if not abs(error) <= limit)


def listed(path):
    return pendingmod.rows(path, PENDING_PREFIX, (VARIANTS, tuple(FIGURES)),
                           "a variant and a figure", WriteCheckError)


judge = pendingmod.judge


# ------------------------------------------------------------------------------
# one variant
# ------------------------------------------------------------------------------
def check(variant, build="build", out=None, specs="specs", table_dir="build/tables", kit=None):
    kit = kit or kitmod.load()
    spec = specmod.load(Path(specs) / f"{variant}.toml", ROOT)
    corner = next((entry for entry in spec.corners if entry.name == CORNER), None)
    if corner is None:
        raise WriteCheckError(f"the limits file has no corner {CORNER}")
    sizes_path = sizemod.json_path(variant, build)
    blocks = {name: sizemod.read_block(sizes_path, name, variant) for name in ("write_amp", "ret_buf")}
    guess = predictions(blocks)

    run = Path(out or Path(build) / "writecheck") / variant
    run.mkdir(parents=True, exist_ok=True)
    for stale in run.glob("*.txt"):
        stale.unlink()
    for name in ("sca_cell", "write_amp", "ret_buf"):
        source = Path(build) / variant / f"{name}.spice"
        if not source.is_file():
            raise WriteCheckError(f"{source} is missing; run 'make'")
        (run / f"{name}.spice").write_text(source.read_text())
    model_lines = [f".lib {kit.mos_lib} {kit.mos_corner(corner.process)}", f".lib {kit.cap_lib} cap_{corner.cap}"]
    # node voltages of the model at the middle of each block's range
    table = tables.load(CORNER, table_dir, kit)
    low, high = spec.vin_range
    levels = {"write_amp": (low + high) / 2, "ret_buf": spec["levels.vret_v"]}
    nodes = {}
    for name, block in blocks.items():
        op = amp.operating_point(amp.design_from(name, block), table, levels[name], spec.vdd)
        nodes[name] = {node: op["node"][node] for node in INNER}
    (run / "step.sp").write_text(step_deck(spec, model_lines, corner.temp_c, nodes))
    for name in AC_COPIES:
        (run / name).write_text(ac_deck(spec, model_lines, corner.temp_c, nodes, name))
    kit.place_spiceinit(run)

    start = time.monotonic()
    printed = {}
    for name in DECKS:
        try:
            status, log = decks.ngspice(name, run, kit.environment(), TIMEOUT_S)
        except decks.DeckError as error:
            raise WriteCheckError(str(error)) from None
        these, problems = decks.parse(log)
        if status != 0 or problems:
            first = problems[0] if problems else f"exit status {status}"
            raise WriteCheckError(f"{variant}: ngspice run of {name} failed ({first}); see {run / name}")
        printed.update(these)
    seconds = time.monotonic() - start
    try:
        found = simulated(printed, run, spec.params["range_v"])
    except ToolError as error:
        raise WriteCheckError(f"{variant}: {error}; see {run / 'writecheck.log'}") from None

    result = {"variant": variant, "corner": CORNER, "temp_c": corner.temp_c, "simulated": found,
              "predicted": guess, "errors": errors(guess, found), "limit": LIMIT,
              "ngspice_s": seconds, "deck": str(run)}
    (run / "writecheck.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


def report(results):
    lines = []
    for result in results:
        lines.append(f"{result['variant']}: {result['corner']}, {result['temp_c']:g} C")
        lines.append(f"  {'figure':16s} {'simulated':>10s} {'predicted':>10s}  {'unit':4s} {'error':>8s}")
        for figure, (_, _, unit) in FIGURES.items():
            error = result["errors"][figure]
            mark = "  MISS" if not abs(error) <= result["limit"] else ""
            lines.append(f"  {figure:16s} {result['simulated'][figure]:10.4g} {result['predicted'][figure]:10.4g}"
                         f"  {unit:4s} {100 * error:+7.2f}%{mark}")
        lines.append(f"  ngspice {result['ngspice_s']:.1f} s ({result['deck']})")
    return "\n".join(lines)


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="llascasizer writecheck")
    parser.add_argument("--variant", action="append", choices=VARIANTS,
                        help="one variant (repeatable); default: both")
    parser.add_argument("--build", default="build")
    parser.add_argument("--out", help="run folder, VARIANT/ below it (default: BUILD/writecheck)")
    parser.add_argument("--specs", default="specs")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    rows = listed(args.pending)
    kit = kitmod.load()
    variants = list(dict.fromkeys(args.variant or VARIANTS))
    results = [check(variant, args.build, args.out, args.specs, args.tables, kit) for variant in variants]
    print(report(results))
    unlisted, stale = judge({result["variant"]: misses(result["errors"]) for result in results}, rows)
    for variant, figure in unlisted:
        print(f"write model: {variant} {figure} misses {100 * LIMIT:.0f}% and signoff/pending "
              f"does not list {PENDING_PREFIX}{variant}:{figure}")
    for variant, figure in stale:
        print(f"write model: {PENDING_PREFIX}{variant}:{figure} is listed in signoff/pending, but "
              f"{figure} is within {100 * LIMIT:.0f}%")
    return 1 if unlisted or stale else 0
