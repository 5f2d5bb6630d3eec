# ------------------------------------------------------------------------------
# laststage.py: the write path chosen by ngspice
# ------------------------------------------------------------------------------
import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import ToolError
from . import decks
from . import loopgain

# most designs simulated for one variant
MOST_DESIGNS = 8

# sign-off corners in the order they run: ss first, then the others together
FIRST_CORNER = "ss"

# figures of the write and loop benches, each the worst over its cases, with
# the side of its bound and the blocks that set it
FIGURES = {
    "write_settle":      ("max", ("write_amp", "ret_buf")),
    "vret":              ("max", ("ret_buf",)),
    "write_supply":      ("max", ("write_amp", "ret_buf")),
    "write_amp_pm":      ("min", ("write_amp",)),
    "ret_buf_closed_pm": ("min", ("ret_buf",)),
    "ret_buf_open_pm":   ("min", ("ret_buf",)),
}
UNITS = {"write_settle": "mV", "vret": "mV", "write_supply": "uA", "write_amp_pm": "deg",
         "ret_buf_closed_pm": "deg", "ret_buf_open_pm": "deg"}

# The error at the end of the track has a part of each block: the write
# amplifier's, from the same bench with an ideal return bus, and the rest,
# which the follower adds. Each part rescales its own block's target.
PARTS = {"write_part": "write_amp", "return_part": "ret_buf"}

# searches of the follower again after its part missed, at most
MOST_SEARCHES = 2

# printed figures of the write bench, each printed exactly once
WRITE_PRINTED = ("settle_up_mv", "settle_down_mv", "vret_up_mv", "vret_down_mv", "supply_ua")

# loop-gain files of the loop bench
LOOP_FILES = {"write_amp_pm": "write_amp.txt", "ret_buf_closed_pm": "ret_buf_closed.txt",
              "ret_buf_open_pm": "ret_buf_open.txt"}
BENCHES = ("write", "loop")
NETLISTS = ("sca_cell", "write_amp", "ret_buf")

# A prediction under a tenth of its bound counts as a tenth when it rescales
# a target, so that a model figure near zero does not rescale it without end.
FLOOR_SHARE = 0.1

TIMEOUT_S = 900

# a printed figure, whose name may hold a word that decks.trouble looks for
PRINTED = re.compile(r"^[A-Za-z]\w*\s*=\s*\S+$")


class StageError(ToolError):
    pass


# ------------------------------------------------------------------------------
# the benches' figures
# ------------------------------------------------------------------------------
def _trouble(log):
    return [line for line in decks.trouble(log) if not PRINTED.match(line)]


def write_figures(log, where):
    """Settling error, VRET and supply current of one write bench log."""
    problems = _trouble(log)
    if problems:
        raise StageError(f"{where}: {problems[0]}")
    values = {name: decks.printed_once(log, name, where, StageError) for name in WRITE_PRINTED}
    for name, value in values.items():
        if value < 0:
            raise StageError(f"{where}: {name} = {value:g} is negative")
    if not values["supply_ua"] > 0:
        raise StageError(f"{where}: supply_ua = {values['supply_ua']:g} is no current drawn from VDD")
    return {"write_settle": max(values["settle_up_mv"], values["settle_down_mv"]),
            "vret": max(values["vret_up_mv"], values["vret_down_mv"]),
            "write_supply": values["supply_ua"]}


def loop_figures(log, folder, where):
    """Phase margins of the three broken loops of one loop bench run."""
    problems = _trouble(log)
    if problems:
        raise StageError(f"{where}: {problems[0]}")
    found = {}
    for figure, name in LOOP_FILES.items():
        try:
            frequency, gain = loopgain.read(Path(folder) / name)
            found[figure] = loopgain.margin(frequency, gain, source=f"{where} {name}").pm_deg
        except loopgain.LoopGainError as error:
            raise StageError(str(error)) from None
    return found


# ------------------------------------------------------------------------------
# decks at a corner
# ------------------------------------------------------------------------------
def corner_deck(text, model_lines, temp_c, source):
    """A rendered bench with the corner's models and temperature, and its netlists beside it."""
    return decks.at_corner(text, model_lines, temp_c, NETLISTS, source, "the last stage of llascasizer size",
                           error=StageError)


def ideal_return(text, source):
    """The write bench with the follower replaced by an ideal source of VREFW on the return bus.

    The follower's bias input keeps a resistor to ground, because a current
    source into a floating node stops ngspice.
    """
    lines = text.splitlines()
    found = [index for index, line in enumerate(lines) if re.match(r"x\S*\s.*\sret_buf\s*$", line.strip(), re.I)]
    if len(found) != 1:
        raise StageError(f"{source} has {len(found)} instances of ret_buf, not one")
    fields = lines[found[0]].split()
    if len(fields) != 9:
        raise StageError(f"{source}: the ret_buf instance has {len(fields) - 2} ports, not 7")
    inp, out, bias = fields[1], fields[4], fields[5]
    lines[found[0]:found[0] + 1] = [f"ereturn_ideal {out} 0 {inp} 0 1", f"rreturn_ideal {bias} 0 10k"]
    return "\n".join(lines) + "\n"


class Simulator:
    """Runs the write and loop benches of one design at the sign-off corners, in parallel."""

    def __init__(self, spec, kit, benches, folder, jobs=1, fixed=None):
        self.fixed = dict(fixed or {})      # netlists every design shares, such as sca_cell
        self.spec = spec
        self.kit = kit
        self.benches = benches          # bench name: rendered text
        self.folder = Path(folder)
        self.jobs = max(1, jobs)
        self.corners = {corner.name: corner for corner in spec.corners}

    def _one(self, netlists, label, corner_name, bench, text=None):
        corner = self.corners[corner_name]
        folder = self.folder / label / corner_name / bench
        folder.mkdir(parents=True, exist_ok=True)
        for stale in (*folder.glob("*.txt"), *folder.glob("*.log")):
            stale.unlink()
        for name, netlist in {**self.fixed, **netlists}.items():
            (folder / f"{name}.spice").write_text(netlist)
        model_lines = [f".lib {self.kit.mos_lib} {self.kit.mos_corner(corner.process)}",
                       f".lib {self.kit.cap_lib} cap_{corner.cap}"]
        deck = f"{bench}.sp"
        (folder / deck).write_text(corner_deck(text or self.benches[bench], model_lines, corner.temp_c, deck))
        self.kit.place_spiceinit(folder)
        start = time.monotonic()
        status, log = decks.ngspice(deck, folder, self.kit.environment(), TIMEOUT_S)
        where = f"{label} {corner_name} {bench} ({folder / deck})"
        if status != 0:
            raise StageError(f"{where}: ngspice exited with {status}")
        figures = write_figures(log, where) if bench == "write" else loop_figures(log, folder, where)
        return corner_name, figures, time.monotonic() - start

    def split(self, netlists, label, corner):
        """Settling error of the write bench at one corner with an ideal return bus."""
        text = ideal_return(self.benches["write"], "write.sp")
        _, figures, wall = self._one(netlists, f"{label}/ideal", corner, "write", text)
        return figures["write_settle"], wall

    def __call__(self, netlists, label, corners):
        """Figures of every bench at each corner, merged a corner."""
        jobs = [(corner, bench) for corner in corners for bench in BENCHES]
        with ThreadPoolExecutor(max_workers=min(self.jobs, len(jobs))) as pool:
            results = list(pool.map(lambda job: self._one(netlists, label, *job), jobs))
        found = {corner: {} for corner in corners}
        seconds = 0.0
        for corner, figures, wall in results:
            found[corner].update(figures)
            seconds += wall
        return found, seconds


# ------------------------------------------------------------------------------
# choice
# ------------------------------------------------------------------------------
@dataclass
class Option:
    """One ranked design of a block, its model figures and its netlist."""
    block: str
    label: str
    supply_ua: float
    predicted: dict           # figure: model value, in the bench's units
    netlist: object = None    # callable giving the netlist text, or the text
    usable: object = None     # callable returning None or the reason the design is refused
    refused: str = None
    checked: bool = False


@dataclass
class Stage:
    """Targets of the last stage, and the model's targets that the misses rescale.

    bounds holds the benches' bounds. parts holds the model's bound on each
    block's part of the settling error, in mV, as the searches held it.
    """
    bounds: dict                              # figure: bound
    parts: dict = field(default_factory=dict)  # part: bound of the search
    model: dict = field(default_factory=dict)  # figure or part: target of the model

    def __post_init__(self):
        for figure in self.bounds:
            if figure not in FIGURES:
                raise StageError(f"no figure {figure} in the last stage")
        for part in self.parts:
            if part not in PARTS:
                raise StageError(f"no part {part} of the settling error")
        # The searches have held every option to these bounds, so the model
        # has a target of its own only once a miss rescales one.
        self.model = dict(self.model)

    def misses(self, figures):
        """Figures that miss their bound, with their excess relative to it."""
        found = {}
        for figure, bound in self.bounds.items():
            if figure not in figures:
                raise StageError(f"the benches gave no {figure}")
            value = figures[figure]
            if not math.isfinite(value):
                raise StageError(f"{figure} = {value} is not finite")
            side = FIGURES[figure][0]
            excess = (value - bound) / abs(bound) if side == "max" else (bound - value) / abs(bound)
            if excess > 0:
                found[figure] = excess
        return found

    def meets_model(self, predicted):
        for figure, target in self.model.items():
            value = predicted[figure]
            side = FIGURES[figure][0] if figure in FIGURES else "max"
            if side == "max" and value > target:
                return False
            if side == "min" and value < target:
                return False
        return True

    def rescale(self, figure, predicted, simulated):
        """The model's target of a missed figure, scaled by the ratio of simulated to predicted.

        A target is never loosened by a later ratio.
        """
        bound = self.bounds[figure] if figure in self.bounds else self.parts[figure]
        if figure in PARTS or FIGURES[figure][0] == "max":
            ratio = simulated / max(predicted, FLOOR_SHARE * bound)
            self.model[figure] = min(self.model.get(figure, math.inf), bound / ratio)
        else:
            ratio = simulated / predicted
            self.model[figure] = max(self.model.get(figure, -math.inf), bound / ratio)
        return ratio


def pair_prediction(write, ret):
    """Model figures of a write path of two designs, in the bench's terms.

    The settling error is the sum of the write amplifier's part and the
    follower's part, and the supply current the sum of both blocks'.
    """
    predicted = {"write_part": write.predicted["write_part"], "return_part": ret.predicted["return_part"]}
    predicted["write_settle"] = predicted["write_part"] + predicted["return_part"]
    predicted["write_supply"] = write.predicted["write_supply"] + ret.predicted["write_supply"]
    for figure, (_, blocks) in FIGURES.items():
        if len(blocks) == 1:
            predicted[figure] = (write if blocks == ("write_amp",) else ret).predicted[figure]
    return predicted


def worst(found, figure):
    """Worst value of a figure over the corners that ran."""
    values = [figures[figure] for figures in found.values() if figure in figures]
    if not values:
        raise StageError(f"no corner gave {figure}")
    return max(values) if FIGURES[figure][0] == "max" else min(values)


def usable(option):
    """Whether an option may run, its check made once."""
    if not option.checked:
        option.checked = True
        if option.usable is not None:
            option.refused = option.usable()
    return option.refused is None


def _text(option):
    return option.netlist() if callable(option.netlist) else option.netlist


def choose(stage, writes, rets, simulate, corners, most=MOST_DESIGNS, log=print, split=None, more=None):
    """The first write path whose simulated figures meet every bound, and the record of every run.

    writes and rets are the ranked options of both blocks. Pairs are tried
    by predicted supply current, cheapest first, among those whose model
    figures meet the model's targets. Each pair runs FIRST_CORNER first and
    is dropped at its first miss; every missed figure rescales its target.
    simulate(netlists, label, corners) returns the figures of each corner
    and the seconds spent. A missed settling error is split by
    split(netlists, label, corner), the write amplifier's error with an
    ideal return bus, and each part rescales its block's target. Where no
    pair meets the targets, more(write, target) may search the follower
    again against its rescaled part and return new options. Returns
    (chosen pair or None, record).
    """
    others = [corner for corner in corners if corner != FIRST_CORNER]
    if FIRST_CORNER not in corners:
        raise StageError(f"the last stage needs the corner {FIRST_CORNER}")
    tried, runs, searches = set(), [], []
    rets = list(rets)
    start = time.monotonic()
    chosen, last = None, None
    while len(runs) < most:
        pairs = sorted(((write, ret) for write in writes for ret in rets
                        if (write.label, ret.label) not in tried),
                       key=lambda pair: (pair[0].supply_ua + pair[1].supply_ua, pair[0].label, pair[1].label))
        pair = next((pair for pair in pairs
                     if stage.meets_model(pair_prediction(*pair)) and usable(pair[0]) and usable(pair[1])), None)
        if pair is None:
            target = stage.model.get("return_part")
            if more is None or last is None or len(searches) >= MOST_SEARCHES or target is None:
                break
            found = more(last, target)
            searches.append({"after": runs[-1]["design"], "write_amp": last.label, "target_mv": target,
                             "options": [option.label for option in found]})
            log(f"last stage: ret_buf searched again against {target:.4g} mV with {last.label}, "
                f"{len(found)} feasible designs")
            if not found:
                break
            rets += found
            continue
        write, ret = pair
        last = write
        tried.add((write.label, ret.label))
        predicted = pair_prediction(write, ret)
        label = f"design{len(runs) + 1}"
        netlists = {"write_amp": _text(write), "ret_buf": _text(ret)}
        found, seconds = simulate(netlists, label, [FIRST_CORNER])
        missed = stage.misses(found[FIRST_CORNER])
        if not missed and others:
            more_found, extra = simulate(netlists, label, others)
            found.update(more_found)
            seconds += extra
            missed = {}
            for corner in corners:
                for figure, excess in stage.misses(found[corner]).items():
                    missed[figure] = max(missed.get(figure, 0.0), excess)
        entry = {"design": label, "write_amp": write.label, "ret_buf": ret.label,
                 "supply_predicted_ua": write.supply_ua + ret.supply_ua,
                 "predicted": predicted, "simulated": found, "seconds": seconds,
                 "missed": sorted(missed), "excess": missed}
        ratios = {}
        for figure in missed:
            ratios[figure] = stage.rescale(figure, predicted[figure], worst(found, figure))
        if "write_settle" in missed and split is not None:
            corner = max((corner for corner in found if "write_settle" in found[corner]),
                         key=lambda corner: found[corner]["write_settle"])
            ideal, extra = split(netlists, label, corner)
            seconds += extra
            parts = {"write_part": ideal, "return_part": max(found[corner]["write_settle"] - ideal, 0.0)}
            entry["parts"] = {"corner": corner, **parts}
            for part, value in parts.items():
                if value > stage.model.get(part, stage.parts[part]):
                    ratios[part] = stage.rescale(part, predicted[part], value)
        entry["seconds"] = seconds
        entry["ratios"] = ratios
        entry["model_targets"] = dict(stage.model)
        runs.append(entry)
        log(f"last stage {label}: {write.label} with {ret.label}, "
            + ("meets every bound" if not missed else "misses " + ", ".join(
                f"{figure} {worst(found, figure):.4g} {UNITS[figure]}" for figure in sorted(missed)))
            + f" ({seconds:.0f} s of ngspice)")
        if not missed:
            chosen = pair
            break
    record = {
        "bounds": dict(stage.bounds),
        "parts": dict(stage.parts),
        "most_designs": most,
        "corners": [FIRST_CORNER, *others],
        "designs": runs,
        "searches": searches,
        "chosen": runs[-1]["design"] if chosen is not None else None,
        "refused_options": {option.label: option.refused for option in (*writes, *rets)
                            if option.checked and option.refused is not None},
        "seconds": time.monotonic() - start,
    }
    if chosen is None:
        record["why"] = ("the limit of designs was reached" if len(runs) >= most
                         else "no untried design meets the model's targets")
    return chosen, record


def best_run(record):
    """The simulated design of least total excess, for a listed miss."""
    if not record["designs"]:
        return None
    return min(record["designs"], key=lambda run: (sum(run["excess"].values()), run["design"]))
