# ------------------------------------------------------------------------------
# writecheck.py: write-path predictions against ngspice runs
# ------------------------------------------------------------------------------
import json
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ToolError, decks
from . import kit as kitmod
from . import amplifier as amp
from . import loopgain
from . import netlist
from . import tables
from . import pending as pendingmod
from . import sizes as sizemod
from . import spec as specmod

ROOT = Path(__file__).resolve().parent.parent

CORNER = "ss"

# largest relative error of each figure, prediction against simulation
LIMIT = 0.20
FIGURES = {
    "write_tau":        ("write_amp", "tau_ns",        "ns"),
    "write_pm":         ("write_amp", "pm_deg",        "deg"),
    "return_zout":      ("ret_buf",   "zout_ohm",      "ohm"),
    "return_pm_open":   ("ret_buf",   "pm_open_deg",   "deg"),
    "return_pm_closed": ("ret_buf",   "pm_closed_deg", "deg"),
}
PENDING_PREFIX = "llascasizer:write_model:"

CELLS = 16
PORTS = ("INP", "INN", "REP", "OUT", "IB", "VDD", "VSS")
ZOUT_HZ = 100e6
TIMEOUT_S = 600
DECKS = ("bandwidth.sp", "impedance.sp", "loop_write.sp", "loop_closed.sp", "loop_open.sp")

# loop-gain files of the three broken loops
LOOPS = {"write_pm": "loop_write.txt", "return_pm_closed": "loop_closed.txt", "return_pm_open": "loop_open.txt"}

# settling of the write bench with a long track
BENCH = ROOT / "benches" / "write" / "write.sp"
SETTLE_DECK = "settle.sp"
SETTLE_TRACK_NS = 60.0
SETTLE_TIMES_NS = (15, 19, 23)
SETTLE_CORNERS = ("tt", "ss", "ff")
DIRECTIONS = ("up", "down")
DESIGNS = ("design", "rejected")

# The rejected design is the search's best of candidate A alone, which is
# refused by its finger budget, so the model is held to the bench away
# from the chosen design too.
REJECTED_CANDIDATE = "A"
KINDS = ("error", "slew", "path")

# The largest error from each read time on is compared too, but not judged:
# it holds where a ringing error crosses zero, so its worst ratio is the one
# that can set a design margin.
ENVELOPE = "envelope"
NETLISTS = ("sca_cell", "write_amp", "ret_buf")
SETTLE_PREFIX = "llascasizer:settle_model:"

# agreement of the settling model
RATIO_LIMIT = 1.4
SLEW_LIMIT = 0.20
RESOLUTION_MV = 0.025
SLEW_LOW, SLEW_HIGH = 0.3, 0.7

WAVEFORMS = {"clocked": "settle_clocked.txt", "up": "settle_up.txt", "down": "settle_down.txt"}
TIMING = ("settle.up_start_s", "settle.up_end_s", "settle.blank_s", "settle.settled_s")

# Lines of write.sp that the long-track variant follows with its own, each
# found exactly once after blanks are collapsed.
ANCHORS = {
    "meas tran ret_down_v find v(ret4) at=$&down_end": [
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"wrdata {WAVEFORMS['clocked']} cs1 cs2",
        'echo "settle.up_start_s = $&up_start"',
        'echo "settle.up_end_s = $&up_end"',
        'echo "settle.blank_s = $&blank"',
        'echo "settle.settled_s = $&settled"',
    ],
    "meas tran reference_down_v find cs2 at=$down_stop": [f"wrdata {WAVEFORMS['down']} cs2"],
    "meas tran reference_up_v find cs1 at=$up_stop": [f"wrdata {WAVEFORMS['up']} cs1"],
}

# write-path current of the standard write bench at ss, against the sum of
# the two blocks' predictions
POWER_DECK = "write.sp"
POWER_FIGURE = "write_supply"
POWER_LIMIT = 0.10
POWER_BLOCKS = ("write_amp", "ret_buf")

# write.sp prints its own figures as "name = value", with "error" in some names
BENCH_FIGURE = re.compile(r"^[A-Za-z]\w*\s*=\s*[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?$")
RUN_TIME = re.compile(r"^Total elapsed time \(seconds\) = ([0-9.]+)", re.M)

# times of a run that differ by less than this are the same
TIME_TOLERANCE_S = 1e-12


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


def _copy(prefix, broken, connected, vin, nodes):
    """One write path with the loop of one block broken by an L-C break.

    The loop of ret_buf is its servo's, from the replica's output REP to
    the sensing input INN. nodes holds the model's voltage of every inner
    node of each block, for a nodeset.
    """
    write, ret, rep = f"{prefix}wb", f"{prefix}ret", f"{prefix}rep"
    write_inn, ret_inn = write, rep
    lines = []
    if broken == "write_amp":
        write_inn = f"{prefix}winn"
        lines += [f"l{prefix}w {write} {write_inn} 1t", f"c{prefix}w {write_inn} {prefix}inj 1",
                  f"v{prefix}inj {prefix}inj 0 dc 0 ac 1"]
    elif broken == "ret_buf":
        ret_inn = f"{prefix}rinn"
        lines += [f"l{prefix}r {rep} {ret_inn} 1t", f"c{prefix}r {ret_inn} {prefix}inj 1",
                  f"v{prefix}inj {prefix}inj 0 dc 0 ac 1"]
    lines += [f"x{prefix}write {vin} {write_inn} {write} ibw vdd 0 write_amp",
              f"x{prefix}return vrefw {ret_inn} {rep} {ret} ibr vdd 0 ret_buf"]
    for instance, block in ((f"x{prefix}write", "write_amp"), (f"x{prefix}return", "ret_buf")):
        lines += [f".nodeset v({instance}.{node.lower()})={{{block}_{node.lower()}}}" for node in nodes[block]]
    return lines + _row(prefix, write, ret, connected)


def nodeset_nodes(nodes):
    """Inner nodes of a block, its ports aside, since a nodeset names a node inside the instance."""
    return [node for node in nodes if node not in PORTS]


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
        "let tk = -v(krep)/v(krinn)", f"wrdata {LOOPS['return_pm_closed']} tk", "echo \"loop.closed_written = 1\""]),
    "loop_open.sp": ("o", "ret_buf", False, "mid", [
        "let to = -v(orep)/v(orinn)", f"wrdata {LOOPS['return_pm_open']} to", "echo \"loop.open_written = 1\""]),
}


def ac_deck(spec, model_lines, temp_c, nodes, name):
    """One copy of the write path in an AC run."""
    low, high = spec.vin_range
    prefix, broken, connected, vin, control = AC_COPIES[name]
    lines = _head(spec, model_lines, temp_c, f"writecheck {name}: one write path at ss", nodes)
    lines += [f"vdrive drive 0 dc {(low + high) / 2:g} ac 1", *_copy(prefix, broken, connected, vin, nodes)]
    if prefix == "z":
        lines.append("iz 0 zret dc 0 ac 1")
    lines += ["", ".control", "set num_threads=1", "ac dec 20 1 10g", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# judging
# ------------------------------------------------------------------------------
def simulated(printed, run):
    for name in ("write.f3db_hz", "return.zout_ohm"):
        if name not in printed or not printed[name] > 0:
            raise WriteCheckError(f"the run printed no positive {name}")
    found = {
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


def variants(specs=ROOT / "specs"):
    """The variants of the specification files in specs, the default of every list of variants."""
    return specmod.required_variants(specs, WriteCheckError)


def listed(path, known=None):
    """(variant, figure) of every row of the write model; known holds the variants a row may name,
    by default those of specs/."""
    known = known or variants()
    return pendingmod.rows(path, PENDING_PREFIX, (known, (*FIGURES, POWER_FIGURE)),
                           f"a variant of {', '.join(known)} and a figure", WriteCheckError)


def result_misses(result):
    """Missing figures of one variant's result, the write-path supply among them."""
    found = misses(result["errors"], result["limit"])
    if result["power"]["mark"]:
        found.append(POWER_FIGURE)
    return found


judge = pendingmod.judge


# ------------------------------------------------------------------------------
# long-track write bench
# ------------------------------------------------------------------------------
def settle_deck(text, model_lines, temp_c, params, source=BENCH.name, anchors=ANCHORS):
    """write.sp with the corner's models, local netlists, new parameters and saved waveforms."""
    return decks.at_corner(text, model_lines, temp_c, NETLISTS, source, "llascasizer writecheck", params, anchors,
                           WriteCheckError)


# ------------------------------------------------------------------------------
# waveforms
# ------------------------------------------------------------------------------
def waveform(path, names):
    """Time and the named columns of a wrdata file with one time column and a header."""
    path = Path(path)
    if not path.is_file():
        raise WriteCheckError(f"waveform {path} is missing")
    header = ["time", *names]
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].split() != header:
        raise WriteCheckError(f"{path} does not start with the columns '{' '.join(header)}'")
    rows = []
    for number, line in enumerate(lines[1:], 2):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            row = []
        if len(row) != len(header):
            raise WriteCheckError(f"{path}: line {number} is not {len(header)} numbers: '{line.strip()}'")
        if not all(math.isfinite(value) for value in row):
            raise WriteCheckError(f"{path}: line {number} holds a value that is not a finite number")
        rows.append(row)
    if len(rows) < 2:
        raise WriteCheckError(f"{path} holds fewer than two samples")
    data = np.array(rows)
    if not np.all(np.diff(data[:, 0]) > 0):
        raise WriteCheckError(f"{path}: the time does not rise")
    return data[:, 0], {name: data[:, index] for index, name in enumerate(names, 1)}


def value_at(time, values, at, what):
    """Linear interpolation, for a time that the waveform covers."""
    if not time[0] - TIME_TOLERANCE_S <= at <= time[-1] + TIME_TOLERANCE_S:
        raise WriteCheckError(f"{what} runs from {time[0] * 1e9:.3f} ns to {time[-1] * 1e9:.3f} ns "
                              f"and does not reach {at * 1e9:.3f} ns")
    return float(np.interp(at, time, values))


def errors_mv(time, values, start, reference, what="the waveform"):
    """Cell voltage less its settled value at each read time after the track start, mV."""
    return {str(after): (value_at(time, values, start + after * 1e-9, what) - reference) * 1e3
            for after in SETTLE_TIMES_NS}


def envelope_mv(time, values, start, end, reference, what="the waveform"):
    """Largest error from each read time to the end of the track, mV."""
    found = {}
    for after in SETTLE_TIMES_NS:
        first = start + after * 1e-9
        edges = [value_at(time, values, moment, what) for moment in (first, end)]
        inside = values[(time > first) & (time < end)]
        found[str(after)] = float(np.max(np.abs(np.concatenate([edges, inside]) - reference))) * 1e3
    return found


def _first_crossing(time, share, level, what):
    reached = np.nonzero(share >= level)[0]
    if reached.size == 0:
        raise WriteCheckError(f"{what} never covers {100 * level:.0f} % of its step in the track")
    index = reached[0]
    t0, t1, s0, s1 = time[index - 1], time[index], share[index - 1], share[index]
    return t0 + (level - s0) * (t1 - t0) / (s1 - s0)


def slew_ns(time, values, start, reference, end, what="the waveform"):
    """(t70 - t30) / 0.4, from the first crossings after the track start, ns.

    The share of the step is 0 at the track start, so the first sample
    searched lies below either level.
    """
    first = value_at(time, values, start, what)
    step = reference - first
    if not abs(step) > 0:
        raise WriteCheckError(f"{what} starts the track at its settled value")
    inside = (time > start) & (time <= end)
    times = np.concatenate(([start], time[inside]))
    share = np.concatenate(([0.0], (values[inside] - first) / step))
    low = _first_crossing(times, share, SLEW_LOW, what)
    high = _first_crossing(times, share, SLEW_HIGH, what)
    return (high - low) / (SLEW_HIGH - SLEW_LOW) * 1e9


# ------------------------------------------------------------------------------
# settling model against the bench
# ------------------------------------------------------------------------------
def _predicted_number(value, where, positive=False):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise WriteCheckError(f"{where} is {value!r}, not a number")
    if positive and not value > 0:
        raise WriteCheckError(f"{where} is {value!r}, not a positive number")
    return float(value)


def settle_predictions(path, corners=SETTLE_CORNERS, variant=None):
    """Slew time and errors of each corner and direction from the 'settling' section of sizes.json,
    and the errors of the write path's model of the follower's search (path_error_mv)."""
    path = Path(path)
    sizemod.read_json(path, variant)
    data = json.loads(path.read_text())
    section = data.get("settling")
    if not isinstance(section, dict):
        raise WriteCheckError(f"{path} has no 'settling' section; run 'llascasizer size'")
    found = {}
    for corner in corners:
        for direction in DIRECTIONS:
            where = f"{path}: settling.{corner}.{direction}"
            entry = section.get(corner)
            entry = entry.get(direction) if isinstance(entry, dict) else None
            if not isinstance(entry, dict):
                raise WriteCheckError(f"{where} is missing")
            errors, envelopes = entry.get("error_mv"), entry.get("envelope_mv")
            if not isinstance(errors, dict):
                raise WriteCheckError(f"{where}.error_mv is missing")
            if not isinstance(envelopes, dict):
                raise WriteCheckError(f"{where}.envelope_mv is missing")
            path_entry = data.get("blocks", {}).get("ret_buf", {}).get("path", {}).get(f"{corner}/{direction}")
            where_path = f"{path}: blocks.ret_buf.path.{corner}/{direction}"
            if not isinstance(path_entry, dict) or not isinstance(path_entry.get("error_mv"), dict):
                raise WriteCheckError(f"{where_path}.error_mv is missing")
            found.setdefault(corner, {})[direction] = {
                "path_error_mv": {str(after): _predicted_number(path_entry["error_mv"].get(str(after)),
                                                                f"{where_path}.error_mv.{after}")
                                  for after in SETTLE_TIMES_NS},
                "slew_ns": _predicted_number(entry.get("slew_ns"), f"{where}.slew_ns", positive=True),
                "error_mv": {str(after): _predicted_number(errors.get(str(after)), f"{where}.error_mv.{after}")
                             for after in SETTLE_TIMES_NS},
                "envelope_mv": {str(after): _predicted_number(envelopes.get(str(after)),
                                                              f"{where}.envelope_mv.{after}", positive=True)
                                for after in SETTLE_TIMES_NS},
            }
    return found


def error_point(predicted, simulated, limit=RATIO_LIMIT, floor=RESOLUTION_MV):
    """Ratio and mark of one error, '' when it agrees and 'MISS' when not."""
    if simulated != 0:
        ratio = predicted / simulated
    else:
        ratio = math.copysign(math.inf, predicted) if predicted != 0 else math.nan
    if abs(predicted) <= floor and abs(simulated) <= floor:
        return ratio, "below resolution"
    agrees = ratio > 0 and 1 / limit <= ratio <= limit
    return ratio, "" if agrees else "MISS"


def slew_point(predicted, simulated, limit=SLEW_LIMIT):
    if not (math.isfinite(simulated) and simulated > 0):
        raise WriteCheckError(f"simulated slew time is {simulated!r}, not a positive number")
    ratio = predicted / simulated
    return ratio, "" if abs(ratio - 1) <= limit else "MISS"


def distance(ratio):
    """How far a ratio lies from 1 in the logarithm; every ratio of opposite
    signs, or of 0, lies beyond every positive one."""
    if math.isfinite(ratio) and ratio > 0:
        return (0, abs(math.log(ratio)))
    size = abs(ratio)
    return (1, abs(math.log(size)) if 0 < size < math.inf else math.inf)


def worst(points):
    """The point whose ratio lies farthest from 1; points below resolution are left out."""
    judged = [point for point in points if point["mark"] != "below resolution"]
    return max(judged, key=lambda point: distance(point["ratio"]), default=None)


def compare(run, predicted):
    """Points of one run: each error time of both models, the envelopes and the slew time, both directions."""
    points = []
    for direction in DIRECTIONS:
        found, guess = run["simulated"][direction], predicted[direction]
        base = {key: run[key] for key in ("variant", "design", "corner")}
        for kind, key in (("error", "error_mv"), ("path", "path_error_mv")):
            for after in SETTLE_TIMES_NS:
                simulated, expected = found["error_mv"][str(after)], guess[key][str(after)]
                ratio, mark = error_point(expected, simulated)
                points.append({**base, "direction": direction, "kind": kind, "time": f"{after} ns",
                               "simulated": simulated, "predicted": expected, "unit": "mV",
                               "ratio": ratio, "mark": mark})
        for after in SETTLE_TIMES_NS:
            simulated, expected = found["envelope_mv"][str(after)], guess["envelope_mv"][str(after)]
            ratio, mark = error_point(expected, simulated)
            points.append({**base, "direction": direction, "kind": ENVELOPE, "time": f"{after} ns",
                           "simulated": simulated, "predicted": expected, "unit": "mV", "ratio": ratio,
                           "mark": "beyond" if mark == "MISS" else mark})
        ratio, mark = slew_point(guess["slew_ns"], found["slew_ns"])
        points.append({**base, "direction": direction, "kind": "slew", "time": "slew",
                       "simulated": found["slew_ns"], "predicted": guess["slew_ns"], "unit": "ns",
                       "ratio": ratio, "mark": mark})
    return points


def settle_misses(points):
    """Kinds that miss, for each (variant, design) of the points."""
    missed = {}
    for point in points:
        kinds = missed.setdefault((point["variant"], point["design"]), [])
        if point["mark"] == "MISS" and point["kind"] not in kinds:
            kinds.append(point["kind"])
    return missed


def settle_listed(path, known=None):
    known = known or variants()
    return pendingmod.rows(path, SETTLE_PREFIX, (known, DESIGNS, KINDS),
                           f"a variant of {', '.join(known)}, a design of {', '.join(DESIGNS)}, "
                           f"error, slew or path", WriteCheckError)


def settle_judge(points, rows):
    """Unlisted misses and stale rows, each as (variant, design, kind)."""
    unlisted, stale = pendingmod.judge(settle_misses(points), {(row[:2], row[2]) for row in rows})
    return [(*key, kind) for key, kind in unlisted], [(*key, kind) for key, kind in stale]


# ------------------------------------------------------------------------------
# settle runs
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Design:
    """A design of one variant: its specification file, and the folder of
    its netlists and sizes."""
    name: str
    variant: str
    spec: Path
    folder: Path
    sizes: Path


def designs(variant_names, names=DESIGNS, build="build", designs_root=None, specs="specs"):
    found = []
    for variant in variant_names:
        for name in names:
            spec = Path(specs) / f"{variant}.toml"
            if name == "design":
                folder = Path(build) / variant
            else:
                folder = Path(designs_root or Path(build) / "designs") / name / variant
            found.append(Design(name, variant, spec, folder, folder / "sizes.json"))
    return found


def settle_printed(log, where):
    """Timing figures of a run's log; any trouble other than the bench's own figures fails."""
    printed, _ = decks.parse(log)
    problems = [line for line in decks.trouble(log) if not BENCH_FIGURE.match(line)]
    if problems:
        raise WriteCheckError(f"{where}: {problems[0]}")
    missing = [name for name in TIMING if name not in printed]
    if missing:
        raise WriteCheckError(f"{where}: the log lacks {', '.join(missing)}")
    return printed


def settle_simulated(folder, printed, blank_ns, track_ns=SETTLE_TRACK_NS):
    """Errors and slew time of both directions from one run's waveforms."""
    folder = Path(folder)
    blank, settled = printed["settle.blank_s"], printed["settle.settled_s"]
    starts = {"up": printed["settle.up_start_s"], "down": printed["settle.up_end_s"] + blank}
    period = starts["down"] - starts["up"]
    if abs(blank - blank_ns * 1e-9) > TIME_TOLERANCE_S:
        raise WriteCheckError(f"{folder}: the deck blanks {blank * 1e9:g} ns, not {blank_ns:g} ns")
    if abs(period - (track_ns + blank_ns) * 1e-9) > TIME_TOLERANCE_S:
        raise WriteCheckError(f"{folder}: the deck's period is {period * 1e9:g} ns, "
                              f"not {track_ns + blank_ns:g} ns")

    time_s, clocked = waveform(folder / WAVEFORMS["clocked"], ("cs1", "cs2"))
    found = {}
    for direction, column in (("up", "cs1"), ("down", "cs2")):
        start = starts[direction]
        name = WAVEFORMS[direction]
        quiet_time, quiet = waveform(folder / name, (column,))
        reference = value_at(quiet_time, quiet[column], start + settled, f"{name}")
        what = f"{WAVEFORMS['clocked']} ({column})"
        found[direction] = {
            "error_mv": errors_mv(time_s, clocked[column], start, reference, what),
            "envelope_mv": envelope_mv(time_s, clocked[column], start, start + track_ns * 1e-9, reference, what),
            "slew_ns": slew_ns(time_s, clocked[column], start, reference, start + track_ns * 1e-9, what),
            "reference_v": reference,
            "start_ns": start * 1e9,
        }
    return found


def settle_run(design, corner, blank_ns, deck_text, out, kit):
    """One ngspice run of the long-track bench in its own folder."""
    folder = Path(out) / "settle" / design.variant / design.name / corner.name
    folder.mkdir(parents=True, exist_ok=True)
    for stale in (*folder.glob("*.txt"), folder / "settle.log"):
        stale.unlink(missing_ok=True)
    for name in NETLISTS:
        source = design.folder / f"{name}.spice"
        if not source.is_file():
            raise WriteCheckError(f"{source} is missing; run 'make writecheck'")
        (folder / f"{name}.spice").write_text(source.read_text())
    (folder / SETTLE_DECK).write_text(deck_text)
    kit.place_spiceinit(folder)

    start = time.monotonic()
    try:
        status, log = decks.ngspice(SETTLE_DECK, folder, kit.environment(), TIMEOUT_S)
    except decks.DeckError as error:
        raise WriteCheckError(str(error)) from None
    wall = time.monotonic() - start
    where = f"{design.variant} {design.name} {corner.name}, {folder / 'settle.log'}"
    if status != 0:
        raise WriteCheckError(f"{where}: ngspice exited with {status}")
    printed = settle_printed(log, where)
    logged = RUN_TIME.search(log)
    return {"variant": design.variant, "design": design.name, "corner": corner.name,
            "temp_c": corner.temp_c, "simulated": settle_simulated(folder, printed, blank_ns),
            "ngspice_s": float(logged.group(1)) if logged else None, "wall_s": wall, "deck": str(folder)}


def settle_plan(chosen, corners=SETTLE_CORNERS, kit=None, bench=BENCH):
    """Deck of every design and corner, and the predictions of every design.

    Everything is read before the first run, so a missing anchor or
    prediction fails at once.
    """
    kit = kit or kitmod.load()
    bench = Path(bench)
    if not bench.is_file():
        raise WriteCheckError(f"write bench {bench} is missing")
    text = bench.read_text()
    work, guesses = [], {}
    for design in chosen:
        spec = specmod.load(design.spec, ROOT)
        if spec.variant != design.variant:
            raise WriteCheckError(f"{design.spec} is the specification of {spec.variant}, not of {design.variant}")
        guesses[design.variant, design.name] = settle_predictions(design.sizes, corners, design.variant)
        blank_ns = spec["timing.blank_ns"]
        params = {"vdd": spec.vdd, "range_v": spec.params["range_v"],
                  "period_ns": SETTLE_TRACK_NS + blank_ns, "track_ns": SETTLE_TRACK_NS,
                  "level_low": spec.vin_range[0], "vrefw_v": spec["levels.vret_v"], "vcmr_v": spec["levels.vcmr_v"],
                  **netlist.bench_wiring(spec)}
        for name in corners:
            corner = next((entry for entry in spec.corners if entry.name == name), None)
            if corner is None:
                raise WriteCheckError(f"{spec.limits_path} has no corner {name}")
            model_lines = [f".lib {kit.mos_lib} {kit.mos_corner(corner.process)}",
                           f".lib {kit.cap_lib} cap_{corner.cap}"]
            deck_text = settle_deck(text, model_lines, corner.temp_c, params, bench.name)
            work.append((design, corner, blank_ns, deck_text))
    return work, guesses


def settle(plan, out, jobs=2, kit=None):
    """The runs of a plan, several at once, and the points of their comparison."""
    kit = kit or kitmod.load()
    work, guesses = plan
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        runs = list(pool.map(lambda job: settle_run(*job, out, kit), work))
    points = [point for run in runs
              for point in compare(run, guesses[run["variant"], run["design"]][run["corner"]])]
    return runs, points


def settle_report(runs, points):
    lines = []
    for variant, name in dict.fromkeys((run["variant"], run["design"]) for run in runs):
        these = [run for run in runs if (run["variant"], run["design"]) == (variant, name)]
        lines.append(f"settling, {variant} {name}: {SETTLE_TRACK_NS:g} ns track against the 1 us references")
        lines.append(f"  {'corner':6s} {'dir':4s} {'time':6s} {'simulated':>10s} {'predicted':>10s} "
                     f"{'unit':4s} {'ratio':>8s}  mark")
        for point in points:
            if (point["variant"], point["design"]) != (variant, name):
                continue
            lines.append(f"  {point['corner']:6s} {point['direction']:4s} {point['time']:6s} "
                         f"{point['simulated']:10.4f} {point['predicted']:10.4f} {point['unit']:4s} "
                         f"{point['ratio']:8.3f}  {point['mark']}".rstrip())
        times = ", ".join(f"{run['corner']} {run['ngspice_s']:.1f} s" if run["ngspice_s"] is not None
                          else f"{run['corner']} not logged" for run in these)
        lines.append(f"  ngspice {times} ({Path(these[0]['deck']).parent})")
    for kind in (*KINDS, ENVELOPE):
        point = worst([point for point in points if point["kind"] == kind])
        lines.append(f"worst {kind} ratio: " + (describe(point) if point else "none, every point below resolution"))
    point = end_of_track(points)
    lines.append("worst envelope ratio at the end of the track: "
                 + (describe(point) if point else "none, every point below resolution"))
    return "\n".join(lines)


def end_of_track(points):
    """Worst envelope point at the last read time, the one the settling target holds."""
    last = f"{SETTLE_TIMES_NS[-1]} ns"
    return worst([point for point in points if point["kind"] == ENVELOPE and point["time"] == last])


def describe(point):
    return (f"{point['ratio']:.3f} at {point['variant']} {point['design']} {point['corner']} "
            f"{point['direction']} {point['time']} ({point['predicted']:.4f} {point['unit']} predicted, "
            f"{point['simulated']:.4f} {point['unit']} simulated)")


# ------------------------------------------------------------------------------
# write-path current
# ------------------------------------------------------------------------------
def supply_printed(log, where):
    """Average current drawn by the write path over the clocked run, uA, from a write bench log."""
    problems = [line for line in decks.trouble(log) if not BENCH_FIGURE.match(line)]
    if problems:
        raise WriteCheckError(f"{where}: {problems[0]}")
    value = decks.printed_once(log, "supply_ua", where, WriteCheckError)
    if not value > 0:
        raise WriteCheckError(f"{where}: supply_ua is {value:g}, not a current drawn from VDD")
    return value


def supply_predictions(blocks, corner=CORNER):
    """Predicted supply current of each block of the write path, uA."""
    found = {}
    for block in POWER_BLOCKS:
        try:
            value = blocks[block]["predicted"][corner]["supply_ua"]
        except (KeyError, TypeError):
            raise WriteCheckError(f"sizes.json lacks the prediction {block} supply_ua at {corner}") from None
        found[block] = _predicted_number(value, f"sizes.json: prediction {block} supply_ua at {corner}",
                                         positive=True)
    return found


def supply_point(simulated, predicted, limit=POWER_LIMIT):
    """Error relative to the prediction, and its mark, '' when it agrees and 'MISS' when not."""
    error = simulated / predicted - 1
    return error, "" if abs(error) <= limit else "MISS"


def power_run(variant, model_lines, temp_c, build, run, kit):
    """One ngspice run of the variant's write bench in its own folder, and its supply current."""
    bench = Path(build) / variant / "benches" / POWER_DECK
    if not bench.is_file():
        raise WriteCheckError(f"{bench} is missing; run 'make'")
    folder = Path(run) / "power"
    folder.mkdir(parents=True, exist_ok=True)
    log_path = folder / f"{Path(POWER_DECK).stem}.log"
    log_path.unlink(missing_ok=True)
    for name in NETLISTS:
        source = Path(build) / variant / f"{name}.spice"
        if not source.is_file():
            raise WriteCheckError(f"{source} is missing; run 'make'")
        (folder / f"{name}.spice").write_text(source.read_text())
    (folder / POWER_DECK).write_text(settle_deck(bench.read_text(), model_lines, temp_c, {}, bench.name, {}))
    kit.place_spiceinit(folder)

    try:
        status, log = decks.ngspice(POWER_DECK, folder, kit.environment(), TIMEOUT_S)
    except decks.DeckError as error:
        raise WriteCheckError(str(error)) from None
    where = f"{variant} {CORNER}, {log_path}"
    if status != 0:
        raise WriteCheckError(f"{where}: ngspice exited with {status}")
    return supply_printed(log, where), folder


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
    supply_guess = supply_predictions(blocks)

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
        design = amp.design_from(name, block)
        op = amp.point(design, table, levels[name], spec.vdd)
        nodes[name] = {node: op["node"][node] for node in nodeset_nodes(design.nodes)}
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
        found = simulated(printed, run)
    except ToolError as error:
        raise WriteCheckError(f"{variant}: {error}; see {run / 'writecheck.log'}") from None

    supply, folder = power_run(variant, model_lines, corner.temp_c, build, run, kit)
    predicted_supply = sum(supply_guess.values())
    supply_error, supply_mark = supply_point(supply, predicted_supply)
    power = {"simulated_ua": supply, "predicted_ua": predicted_supply, "blocks_ua": supply_guess,
             "error": supply_error, "limit": POWER_LIMIT, "mark": supply_mark, "deck": str(folder)}

    result = {"variant": variant, "corner": CORNER, "temp_c": corner.temp_c, "simulated": found,
              "predicted": guess, "errors": errors(guess, found), "limit": LIMIT, "power": power,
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
        power = result["power"]
        verdict = (f"within {100 * power['limit']:.0f} %" if not power["mark"]
                   else f"MISS, beyond {100 * power['limit']:.0f} %")
        parts = ", ".join(f"{block} {value:.1f} uA" for block, value in power["blocks_ua"].items())
        lines.append(f"  write-path supply {power['simulated_ua']:.1f} uA simulated, "
                     f"{power['predicted_ua']:.1f} uA predicted ({parts}), "
                     f"{100 * power['error']:+.2f} % of the prediction, {verdict} ({power['deck']})")
    return "\n".join(lines)


def _finite(value):
    """JSON of a result, with a ratio that is not finite written as null."""
    if isinstance(value, float) and not math.isfinite(value):
        return None
    if isinstance(value, dict):
        return {key: _finite(item) for key, item in value.items()}
    if isinstance(value, list):
        return [_finite(item) for item in value]
    return value


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="llascasizer writecheck")
    parser.add_argument("--variant", action="append",
                        help="one variant (repeatable); default: every specification file of --specs")
    parser.add_argument("--design", action="append", choices=DESIGNS,
                        help="one design of the settling runs (repeatable); default: both")
    parser.add_argument("--rejected", action="append", metavar="VARIANT",
                        help="a variant whose rejected design is compared (repeatable); default: every --variant")
    parser.add_argument("--build", default="build")
    parser.add_argument("--designs", help="folder of the case designs, DESIGN/VARIANT/ below it "
                                          "(default: BUILD/designs)")
    parser.add_argument("--out", help="run folder (default: BUILD/writecheck)")
    parser.add_argument("--specs", default="specs")
    parser.add_argument("--tables", default="build/tables")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--jobs", type=int, default=2, help="ngspice runs at once of the settling runs")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        parser.error("--jobs must be 1 or more")

    known = variants(args.specs)
    chosen_variants = list(dict.fromkeys(args.variant or known))
    rejected_variants = list(dict.fromkeys(args.rejected or chosen_variants))
    unknown = [variant for variant in chosen_variants + rejected_variants if variant not in known]
    if unknown:
        parser.error(f"no specification file {Path(args.specs) / (unknown[0] + '.toml')}")
    rows = listed(args.pending, known)
    settle_rows = settle_listed(args.pending, known)
    kit = kitmod.load()
    out = Path(args.out or Path(args.build) / "writecheck")
    names = list(dict.fromkeys(args.design or DESIGNS))
    chosen = [design for name in names
              for design in designs(rejected_variants if name == "rejected" else chosen_variants, [name],
                                    args.build, args.designs, args.specs)]
    plan = settle_plan(chosen, kit=kit)

    start = time.monotonic()
    results = [check(variant, args.build, out, args.specs, args.tables, kit) for variant in chosen_variants]
    print(report(results))
    runs, points = settle(plan, out, args.jobs, kit)
    print(settle_report(runs, points))
    wall = time.monotonic() - start
    print(f"wall time {wall:.1f} s, {args.jobs} settling runs at once")

    worst_points = {kind: worst([point for point in points if point["kind"] == kind]) for kind in (*KINDS, ENVELOPE)}
    worst_points["envelope_end"] = end_of_track(points)
    summary = {"small_signal": results,
               "settling": {"track_ns": SETTLE_TRACK_NS, "ratio_limit": RATIO_LIMIT, "slew_limit": SLEW_LIMIT,
                            "resolution_mv": RESOLUTION_MV, "worst": worst_points, "runs": runs,
                            "points": points},
               "wall_s": wall}
    out.mkdir(parents=True, exist_ok=True)
    (out / "writecheck.json").write_text(json.dumps(_finite(summary), indent=2) + "\n")

    unlisted, stale = judge({result["variant"]: result_misses(result) for result in results}, rows)
    for variant, figure in unlisted:
        limit = POWER_LIMIT if figure == POWER_FIGURE else LIMIT
        print(f"write model: {variant} {figure} misses {100 * limit:.0f}% and signoff/pending "
              f"does not list {PENDING_PREFIX}{variant}:{figure}")
    for variant, figure in stale:
        limit = POWER_LIMIT if figure == POWER_FIGURE else LIMIT
        print(f"write model: {PENDING_PREFIX}{variant}:{figure} is listed in signoff/pending, but "
              f"{figure} is within {100 * limit:.0f}%")
    settle_unlisted, settle_stale = settle_judge(points, settle_rows)
    for variant, name, kind in settle_unlisted:
        point = worst([point for point in points
                       if (point["variant"], point["design"], point["kind"]) == (variant, name, kind)])
        print(f"settle model: {variant} {name} {kind} misses, worst {describe(point)}, and "
              f"signoff/pending does not list {SETTLE_PREFIX}{variant}:{name}:{kind}")
    for variant, name, kind in settle_stale:
        print(f"settle model: {SETTLE_PREFIX}{variant}:{name}:{kind} is listed in signoff/pending, "
              f"but every {kind} point agrees")
    return 1 if unlisted or stale or settle_unlisted or settle_stale else 0
