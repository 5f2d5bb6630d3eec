# ------------------------------------------------------------------------------
# switchcheck.py: switch model against a simulation of the cell at one point
# ------------------------------------------------------------------------------
import json
import math
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ToolError, decks
from . import kit as kitmod
from . import pending as pendingmod
from . import netlist
from . import sizes as sizemod
from . import spec as specmod
from . import switches as sw
from . import tables

ROOT = Path(__file__).resolve().parent.parent

# the sign-off corner of the comparison, from the limits file
CORNER = "ss"

# largest relative error of each figure, prediction against simulation
LIMITS = {"ron_s1": 0.10, "ron_s2": 0.10, "tau": 0.10, "s2_step": 0.20,
          "r2_low": 0.20, "r2_high": 0.20, "r2_inl": 0.30}
FIGURES = tuple(LIMITS)
UNITS = {"ron_s1": "ohm", "ron_s2": "ohm", "tau": "ns", "s2_step": "mV",
         "r2_low": "mV", "r2_high": "mV", "r2_inl": "mV"}

# sign rules of the comparison
POSITIVE = ("ron_s1", "ron_s2", "tau", "r2_inl")
SAME_SIGN = ("r2_low", "r2_high")

PENDING_PREFIX = "llascasizer:switch_model:"

# Track: WB steps by 10 mV up to the worst level of S1, the top of the
# range, so that Ron stays that of the top, and Ron is read two predicted
# time constants after the step, where the switch levels lie within about
# 0.5 mV of their own.
STEP_V = 0.01
STEP_AT_NS = 0.2
STEP_EDGE_NS = 0.01
RON_AT_TAU = 2.0
STOP_AT_TAU = 8.0

# S2 opening: S1 holds WB at the middle of the input range, P2 falls rail
# to rail in the gate edge of the specification file, and the step is read
# 0.1 ns before the edge and 2 ns after its end. The ramp of design review
# R2 (S1 opened before S2) uses the same edge and read instants in its own
# cells, one a level of the inl ramp, so the run does not grow longer.
OPEN_AT_NS = 1.0
BEFORE_NS = 0.1
AFTER_NS = 2.0

TMAX_PS = 5
OPTIONS = ".options reltol=1e-5 abstol=1e-15 vntol=1e-9"
TIMEOUT_S = 300

DECK = "switchcheck.sp"
WAVEFORM = "track.dat"

# figures the deck prints, each required, and one error a ramp level
PRINTED = ("track.s1_v", "track.s1_a", "track.s1_level_v",
           "track.s2_v", "track.s2_a", "track.s2_level_v", "open.step_mv")


def ramp_names(count):
    return tuple(f"fault.error_{index:02d}_mv" for index in range(count))


class SwitchCheckError(ToolError):
    pass


# ------------------------------------------------------------------------------
# the deck
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Bench:
    """Levels, return-bus resistance and timing of the deck of one variant."""
    variant: str
    vdd: float
    vret: float
    vcmr: float
    rout: float
    temp_c: float
    hold_v: float    # WB while S2 opens
    edge_ns: float   # P2 edge while S2 opens, P1 and P1B edge of the ramp
    tau_ns: float    # predicted, sets the Ron instant and the stop time
    levels: tuple    # WB of the ramp cells
    level_v: float   # WB of the track, the top of the range

    @property
    def ron_at_ns(self):
        return STEP_AT_NS + STEP_EDGE_NS + RON_AT_TAU * self.tau_ns

    @property
    def after_ns(self):
        return OPEN_AT_NS + self.edge_ns + AFTER_NS

    @property
    def stop_ns(self):
        stop = max(STEP_AT_NS + STEP_EDGE_NS + STOP_AT_TAU * self.tau_ns, self.after_ns + 0.5)
        return math.ceil(stop * 10 - 1e-9) / 10


def ramp_cells(bench):
    """Netlist of the ramp cells, S2 closed while P1 and P1B open S1."""
    b = bench
    open_end = OPEN_AT_NS + b.edge_ns
    lines = [
        "* R2 ramp: S2 closed, WB of each cell at one level of the ramp, RET from VRET",
        f"* through Rout, P1 falls and P1B rises in {b.edge_ns * 1e3:g} ps from {OPEN_AT_NS:g} ns",
        f"vp1f p1f 0 pwl(0 {b.vdd:g} {OPEN_AT_NS:g}n {b.vdd:g} {open_end:.6g}n 0)",
        f"vp1bf p1bf 0 pwl(0 0 {OPEN_AT_NS:g}n 0 {open_end:.6g}n {b.vdd:g})",
    ]
    for index, level in enumerate(b.levels):
        cell = f"f{index:02d}"
        lines += [
            f"vwb{cell} wb{cell} 0 {level:.9g}",
            f"vret{cell} ret{cell}_src 0 {b.vret:g}",
            f"rret{cell} ret{cell}_src ret{cell} {b.rout:g}",
            f"x{cell} wb{cell} ret{cell} cm cm p1f p1bf vdd 0 vdd 0 vdd 0 sca_cell",
        ]
    return lines


def ramp_measures(bench):
    """Error of each ramp cell across the P1 edge, in mV."""
    lines = []
    for index in range(len(bench.levels)):
        cell = f"f{index:02d}"
        lines += [
            f"let dv{cell} = v(x{cell}.sig) - v(x{cell}.ref)",
            f"meas tran b{cell} FIND dv{cell} AT={OPEN_AT_NS - BEFORE_NS:g}n",
            f"meas tran a{cell} FIND dv{cell} AT={bench.after_ns:g}n",
            f"let e{cell} = (a{cell} - b{cell}) * 1e3",
            f'echo "fault.error_{index:02d}_mv = $&e{cell}"',
        ]
    return lines


def deck(bench, model_lines):
    """Track, S2-opening and R2 ramp transient of the sca_cell instances, one run."""
    b = bench
    low = b.level_v - STEP_V
    step_end = STEP_AT_NS + STEP_EDGE_NS
    open_end = OPEN_AT_NS + b.edge_ns
    lines = [
        f"switchcheck {b.variant}: switch model against sca_cell at {CORNER}, {b.temp_c:g} C",
        *model_lines,
        f".temp {b.temp_c:g}",
        ".include sca_cell.spice",
        OPTIONS,
        "",
        "* supplies; RO and RB at VCMR, S3 and S4 open in both instances",
        f"vdd vdd 0 {b.vdd:g}",
        f"vcm cm 0 {b.vcmr:g}",
        "",
        f"* track: S1 and S2 closed, WB steps {low:g} V -> {b.level_v:g} V, RET from VRET",
        "* through Rout; the 0 V sources vi1 and vi2 carry the currents of S1 and S2",
        f"vwbt wbt_src 0 pwl(0 {low:g} {STEP_AT_NS:g}n {low:g} {step_end:g}n {b.level_v:g})",
        "vi1 wbt_src wbt 0",
        f"vrett rett_src 0 {b.vret:g}",
        f"rrett rett_src rett_mid {b.rout:g}",
        "vi2 rett_mid rett 0",
        "xt wbt rett cm cm vdd 0 vdd 0 vdd 0 vdd 0 sca_cell",
        "",
        f"* S2 opening: S1 closed with WB at {b.hold_v:g} V, RET from VRET through Rout,",
        f"* P2 falls from VDD to 0 V in {b.edge_ns * 1e3:g} ps",
        f"vwbo wbo 0 {b.hold_v:g}",
        f"vreto reto_src 0 {b.vret:g}",
        f"rreto reto_src reto {b.rout:g}",
        f"vp2o p2o 0 pwl(0 {b.vdd:g} {OPEN_AT_NS:g}n {b.vdd:g} {open_end:.6g}n 0)",
        "xo wbo reto cm cm vdd 0 p2o 0 vdd 0 vdd 0 sca_cell",
        "",
        *ramp_cells(b),
        "",
        ".control",
        "set num_threads=1",
        f"tran {TMAX_PS}p {b.stop_ns:g}n 0 {TMAX_PS}p",
        "let dvt = v(xt.sig) - v(xt.ref)",
        "let v1 = v(wbt) - v(xt.sig)",
        "let v2 = v(xt.ref) - v(rett)",
        "let l1 = (v(wbt) + v(xt.sig)) / 2",
        "let l2 = (v(xt.ref) + v(rett)) / 2",
        "let i1 = i(vi1)",
        "let i2 = -i(vi2)",
    ]
    for name in ("v1", "i1", "l1", "v2", "i2", "l2"):
        lines.append(f"meas tran m{name} FIND {name} AT={b.ron_at_ns:.4g}n")
    lines += [
        "let dvo = v(xo.sig) - v(xo.ref)",
        f"meas tran before FIND dvo AT={OPEN_AT_NS - BEFORE_NS:g}n",
        f"meas tran after FIND dvo AT={b.after_ns:g}n",
        "let step = (after - before) * 1e3",
        'echo "track.s1_v = $&mv1"',
        'echo "track.s1_a = $&mi1"',
        'echo "track.s1_level_v = $&ml1"',
        'echo "track.s2_v = $&mv2"',
        'echo "track.s2_a = $&mi2"',
        'echo "track.s2_level_v = $&ml2"',
        'echo "open.step_mv = $&step"',
        *ramp_measures(b),
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {WAVEFORM} dvt",
        "quit",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# reading the run
# ------------------------------------------------------------------------------
def figures(log, count):
    """The printed figures of a log with count ramp cells; a failed run,
    .meas or figure fails."""
    printed, problems = decks.parse(log)
    if problems:
        raise SwitchCheckError(f"switchcheck log: {problems[0]}")
    required = PRINTED + ramp_names(count)
    missing = [name for name in required if name not in printed]
    if missing:
        raise SwitchCheckError(f"the log lacks {', '.join(missing)}")
    return {name: printed[name] for name in required}


def waveform(path):
    """Time and V(SIG) - V(REF) of the track instance from the wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise SwitchCheckError(f"waveform {path} is missing")
    rows = path.read_text(errors="replace").splitlines()
    if not rows or rows[0].split() != ["time", "dvt"]:
        raise SwitchCheckError(f"{path} does not start with the columns 'time dvt'")
    try:
        data = np.array([[float(field) for field in row.split()] for row in rows[1:] if row.strip()])
    except ValueError as error:
        raise SwitchCheckError(f"{path}: {error}") from None
    if data.ndim != 2 or data.shape[1] != 2 or data.shape[0] < 10:
        raise SwitchCheckError(f"{path} holds no two columns of at least 10 rows")
    if not np.all(np.isfinite(data)):
        raise SwitchCheckError(f"{path} holds a value that is not a finite number")
    return data[:, 0], data[:, 1]


def _crossing(time, share, fraction, after):
    """First time at or after 'after' when the share of the step reaches a fraction."""
    window = np.nonzero(time >= after)[0]
    if window.size == 0:
        raise SwitchCheckError(f"the response has no sample after {after:g}")
    first = window[0]
    if share[first] >= fraction:
        raise SwitchCheckError(f"the response is already at {share[first]:.3f} of its step, "
                               f"beyond {fraction:.3f}, when the window opens")
    reached = np.nonzero(share[first:] >= fraction)[0]
    if reached.size == 0:
        raise SwitchCheckError(f"the response never reaches {fraction:.3f} of its step "
                               f"(it ends at {share[-1]:.3f})")
    index = first + reached[0]
    t0, t1 = time[index - 1], time[index]
    s0, s1 = share[index - 1], share[index]
    return t0 + (fraction - s0) * (t1 - t0) / (s1 - s0)


def time_constant(time, values, start, final, after=None):
    """Time constant of a single-pole step response, from two crossings.

    A single pole gives v(t) = final - (final - start) exp(-(t - t0) / tau)
    once the input edge is over. The response crosses the fraction 1 - 1/e
    of its step at t0 + tau and 1 - e^-3 at t0 + 3 tau, so tau is half the
    time between the crossings, whatever t0 and the edge are. start and final
    are the levels before and long after the step; the crossings are searched
    from 'after' on (the first sample by default).
    """
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise SwitchCheckError("the response needs matching time and value lists of two samples or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SwitchCheckError("the response holds a value that is not a finite number")
    if not np.all(np.diff(time) > 0):
        raise SwitchCheckError("the time of the response does not rise")
    if not (math.isfinite(start) and math.isfinite(final)) or final == start:
        raise SwitchCheckError(f"the step from {start!r} to {final!r} is not a step")
    share = (values - start) / (final - start)
    after = time[0] if after is None else after
    first = _crossing(time, share, 1 - math.exp(-1), after)
    third = _crossing(time, share, 1 - math.exp(-3), after)
    tau = (third - first) / 2
    if not tau > 0:
        raise SwitchCheckError(f"the crossings give a time constant of {tau:g}, not a positive one")
    return tau


def simulated(printed, time_ns, dvt, levels):
    """Ron of S1 and S2, tau, the S2 step and the R2 ramp figures from one
    run's figures and waveform."""
    found = {}
    for figure, switch in (("ron_s1", "s1"), ("ron_s2", "s2")):
        current = printed[f"track.{switch}_a"]
        if not current > 0:
            raise SwitchCheckError(f"the current through {switch.upper()} at the Ron instant is "
                                   f"{current:g} A, not a positive value")
        found[figure] = printed[f"track.{switch}_v"] / current
    start = float(np.interp(STEP_AT_NS, time_ns, dvt))
    found["tau"] = time_constant(time_ns, dvt, start, start + STEP_V, after=STEP_AT_NS)
    found["s2_step"] = printed["open.step_mv"]

    ramp = [printed[name] for name in ramp_names(len(levels))]
    found["r2_low"], found["r2_high"] = ramp[0], ramp[-1]
    try:
        found["r2_inl"] = sw.inl(levels, ramp)
    except sw.SwitchError as error:
        raise SwitchCheckError(str(error)) from None
    return found


# ------------------------------------------------------------------------------
# comparison
# ------------------------------------------------------------------------------
def errors(predicted, simulated):
    """Relative error of each figure, prediction over simulation less one."""
    found = {}
    for figure in FIGURES:
        if figure not in predicted or figure not in simulated:
            raise SwitchCheckError(f"{figure} lacks a prediction or a simulated value")
        guess, value = predicted[figure], simulated[figure]
        if not (isinstance(guess, (int, float)) and math.isfinite(guess)):
            raise SwitchCheckError(f"predicted {figure} is {guess!r}, not a number")
        if not (isinstance(value, (int, float)) and math.isfinite(value)) or value == 0:
            raise SwitchCheckError(f"simulated {figure} is {value!r}, not a number other than 0")
        if figure in POSITIVE and not (value > 0 and guess > 0):
            raise SwitchCheckError(f"{figure} is {guess:g} predicted and {value:g} simulated, "
                                   f"not two positive values")
        if figure in SAME_SIGN and not guess * value > 0:
            raise SwitchCheckError(f"{figure} is {guess:g} predicted and {value:g} simulated, "
                                   f"not two values of the same sign other than 0")
        found[figure] = guess / value - 1
    return found


def misses(found):
    """Figures whose error is beyond their limit."""
    return [figure for figure in FIGURES if abs(found[figure]) > LIMITS[figure]]


def variants(specs=ROOT / "specs"):
    """The variants of the specification files in specs, the default of every list of variants."""
    return specmod.required_variants(specs, SwitchCheckError)


def listed(pending, known=None):
    """(variant, figure) of every row llascasizer:switch_model:VARIANT:FIGURE; known holds the
    variants a row may name, by default those of specs/."""
    known = known or variants()
    return pendingmod.rows(pending, PENDING_PREFIX, (known, FIGURES),
                           f"a variant of {', '.join(known)}, a figure of {', '.join(FIGURES)}",
                           SwitchCheckError)


judge = pendingmod.judge


# ------------------------------------------------------------------------------
# one variant
# ------------------------------------------------------------------------------
def _predicted(predicted, *keys):
    value = predicted
    for key in keys:
        if not isinstance(value, dict) or key not in value:
            raise SwitchCheckError(f"sizes.json lacks predicted.{'.'.join(keys)}")
        value = value[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SwitchCheckError(f"predicted.{'.'.join(keys)} = {value!r} is not a number")
    return float(value)


def predictions(cell, predicted, table, vret, vdd, hold_v, level_v):
    """The predicted figures: Ron from the switch model at the simulated
    levels, tau, the S2 step and the R2 ramp figures from sizes.json, each
    made at those levels."""
    level = _predicted(predicted, "track", CORNER, "worst_level_v")
    if abs(level - level_v) > 1e-6:
        raise SwitchCheckError(f"the predicted time constant is at {level:g} V, not at the "
                               f"simulated {level_v:g} V")
    step = _predicted(predicted, "s2_injection", CORNER, "step_mv")
    written = predicted["s2_injection"][CORNER].get("write_level_v", hold_v)
    if isinstance(written, bool) or not isinstance(written, (int, float)) or abs(written - hold_v) > 1e-6:
        raise SwitchCheckError(f"the predicted S2 step is made with WB at {written!r} V, not at the "
                               f"simulated {hold_v:g} V")
    return {
        "ron_s1": sw.ron(table, list(cell.switches["s1"].values()), level_v, vdd),
        "ron_s2": sw.ron(table, list(cell.switches["s2"].values()), vret, vdd),
        "tau": _predicted(predicted, "track", CORNER, "tau_ns"),
        "s2_step": step,
        "r2_low": _predicted(predicted, "fault_s1_first", CORNER, "error_low_mv"),
        "r2_high": _predicted(predicted, "fault_s1_first", CORNER, "error_high_mv"),
        "r2_inl": _predicted(predicted, "fault_s1_first", CORNER, "inl_mv"),
    }


def check(variant, build="build", out=None, specs="specs", table_dir="build/tables", kit=None):
    """Run the deck of one variant; its figures, predictions, errors and run time."""
    sizes_path = sizemod.json_path(variant, build)
    cell, predicted = sizemod.read_json(sizes_path, variant)
    spec = specmod.load(Path(specs) / f"{variant}.toml", ROOT)
    if spec.variant != variant:
        raise SwitchCheckError(f"{spec.path} is the specification of {spec.variant}, not of {variant}")
    corner = next((corner for corner in spec.corners if corner.name == CORNER), None)
    if corner is None:
        raise SwitchCheckError(f"{spec.limits_path} has no corner {CORNER}")

    kit = kit or kitmod.load()
    model_lines = kit.model_lines(corner.process)
    if not model_lines[1].endswith(f" cap_{corner.cap}"):
        raise SwitchCheckError(f"corner {CORNER} names cap_{corner.cap}, but the kit loads "
                               f"{model_lines[1].split()[-1]}")
    table = tables.load(corner.process, table_dir, kit)
    if table.temp_c != corner.temp_c:
        raise SwitchCheckError(f"the {corner.process} table is at {table.temp_c:g} C, "
                               f"corner {CORNER} at {corner.temp_c:g} C")
    vret = spec["levels.vret_v"]
    hold_v = sum(spec.vin_range) / 2
    guess = predictions(cell, predicted, table, vret, spec.vdd, hold_v, spec.vin_range[1])

    bench = Bench(variant, spec.vdd, vret, spec["levels.vcmr_v"], spec["track.rout_ohm"],
                  corner.temp_c, hold_v, spec["timing.gate_edge_ps"] * 1e-3, guess["tau"],
                  spec.ramp_levels, spec.vin_range[1])
    run = Path(out or Path(build) / "switchcheck") / variant
    run.mkdir(parents=True, exist_ok=True)
    (run / WAVEFORM).unlink(missing_ok=True)
    netlist.write(variant, run, kit, sizes_path=sizes_path)
    (run / DECK).write_text(deck(bench, model_lines))
    kit.place_spiceinit(run)

    start = time.monotonic()
    try:
        status, log = decks.ngspice(DECK, run, kit.environment(), TIMEOUT_S)
    except decks.DeckError as error:
        raise SwitchCheckError(str(error)) from None
    seconds = time.monotonic() - start
    if status != 0:
        raise SwitchCheckError(f"{variant}: ngspice exited with {status}; see {run / 'switchcheck.log'}")
    try:
        printed = figures(log, len(bench.levels))
        time_s, dvt = waveform(run / WAVEFORM)
        found = simulated(printed, time_s * 1e9, dvt, bench.levels)
    except SwitchCheckError as error:
        raise SwitchCheckError(f"{variant}: {error}; see {run / 'switchcheck.log'}") from None

    result = {
        "variant": variant, "corner": CORNER, "temp_c": corner.temp_c, "cap": f"cap_{corner.cap}",
        "rout_ohm": bench.rout, "hold_v": bench.hold_v, "edge_ps": bench.edge_ns * 1e3,
        "ron_at_ns": bench.ron_at_ns,
        "levels_v": {"s1": printed["track.s1_level_v"], "s2": printed["track.s2_level_v"]},
        "ramp": {"levels_v": list(bench.levels),
                 "errors_mv": [printed[name] for name in ramp_names(len(bench.levels))]},
        "simulated": found, "predicted": guess, "errors": errors(guess, found),
        "limits": dict(LIMITS), "ngspice_s": seconds, "deck": str(run / DECK),
    }
    (run / "switchcheck.json").write_text(json.dumps(result, indent=2) + "\n")
    return result


# ------------------------------------------------------------------------------
# command line
# ------------------------------------------------------------------------------
def report(results):
    lines = []
    for result in results:
        lines.append(f"{result['variant']}: {result['corner']}, {result['temp_c']:g} C, {result['cap']}, "
                     f"Rout = {result['rout_ohm']:g} ohm; Ron read at {result['ron_at_ns']:.3f} ns with "
                     f"S1 at {result['levels_v']['s1']:.4f} V and S2 at {result['levels_v']['s2']:.4f} V")
        lines.append(f"  {'figure':8s} {'simulated':>10s} {'predicted':>10s}  {'unit':4s} {'error':>8s}  limit")
        for figure in FIGURES:
            error = result["errors"][figure]
            mark = "  MISS" if abs(error) > LIMITS[figure] else ""
            lines.append(f"  {figure:8s} {result['simulated'][figure]:10.4g} {result['predicted'][figure]:10.4g}"
                         f"  {UNITS[figure]:4s} {100 * error:+7.2f}%  {100 * LIMITS[figure]:.0f}%{mark}")
        ramp = result["ramp"]
        lines.append(f"  R2 ramp, {len(ramp['levels_v'])} levels from {ramp['levels_v'][0]:.3f} V to "
                     f"{ramp['levels_v'][-1]:.3f} V, error in mV:")
        errors_mv = [f"{error:+.3f}" for error in ramp["errors_mv"]]
        for first in range(0, len(errors_mv), 8):
            lines.append("    " + " ".join(errors_mv[first:first + 8]))
        lines.append(f"  ngspice {result['ngspice_s']:.1f} s ({result['deck']})")
    return "\n".join(lines)


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="llascasizer switchcheck")
    parser.add_argument("--variant", action="append",
                        help="one variant (repeatable); default: every specification file of --specs")
    parser.add_argument("--build", default="build", help="folder of VARIANT/sizes.json (default: build)")
    parser.add_argument("--out", help="run folder, VARIANT/ below it (default: BUILD/switchcheck)")
    parser.add_argument("--specs", default="specs", help="folder of the specification files")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--pending", default="signoff/pending")
    args = parser.parse_args(argv)

    known = variants(args.specs)
    chosen = list(dict.fromkeys(args.variant or known))
    unknown = [variant for variant in chosen if variant not in known]
    if unknown:
        parser.error(f"no specification file {Path(args.specs) / (unknown[0] + '.toml')}")
    rows = listed(args.pending, known)
    kit = kitmod.load()
    results = [check(variant, args.build, args.out, args.specs, args.tables, kit) for variant in chosen]
    print(report(results))
    unlisted, stale = judge({result["variant"]: misses(result["errors"]) for result in results}, rows)
    for variant, figure in unlisted:
        print(f"switch model: {variant} {figure} misses {100 * LIMITS[figure]:.0f}% and signoff/pending "
              f"does not list {PENDING_PREFIX}{variant}:{figure}")
    for variant, figure in stale:
        print(f"switch model: {PENDING_PREFIX}{variant}:{figure} is listed in signoff/pending, but "
              f"{figure} is within {100 * LIMITS[figure]:.0f}%")
    total = sum(result["ngspice_s"] for result in results)
    print(f"switchcheck: ngspice {total:.1f} s for {len(results)} variant(s)")
    return 1 if unlisted or stale else 0
