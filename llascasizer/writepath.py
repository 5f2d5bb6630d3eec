# ------------------------------------------------------------------------------
# writepath.py: sizes and predictions of write_amp and ret_buf
# ------------------------------------------------------------------------------
import dataclasses
import json
import math
from pathlib import Path

from . import ToolError
from . import amplifier as amp
from . import dcop
from . import settling
from . import tables as tablemod
from . import topology as topologies

MARGIN_CORNERS = amp.MARGIN_CORNERS

# frequency at which the output impedance is predicted, near the cell's bandwidth
ZOUT_HZ = 100e6


def _levels(spec, name):
    if name == "write_amp":
        low, high = spec.vin_range
        return low, high
    return (spec["levels.vret_v"],)


def _middle(spec, name):
    levels = _levels(spec, name)
    return (levels[0] + levels[-1]) / 2


def loads(spec, figures, corner):
    """Loads of both blocks at one corner, from the predicted switch figures and the bus wiring."""
    cell = settling.cell_loads(spec, figures, corner)
    write_bus, return_bus, mim = cell["write_bus_f"], cell["return_bus_f"], cell["mim_scale"]
    path_ohm = cell["s1_ohm"] + cell["s2_ohm"]
    return {
        "write_amp": amp.Load(write_bus, path_ohm + spec["track.rout_ohm"], cell["cs_f"], mim),
        "ret_buf_closed": amp.Load(return_bus, path_ohm, cell["cs_f"], mim),
        "ret_buf_open": amp.Load(return_bus, mim_scale=mim),
    }


def _design_entry(design):
    entry = {
        "cc_pf": design.cc_f * 1e12,
        "currents_ua": {branch: value * 1e6 for branch, value in design.currents.items()},
        "fingers": sum(device.fingers for device in design.devices.values()),
        "devices": {name: dataclasses.asdict(device) for name, device in design.devices.items()},
    }
    if design.caps:
        entry["caps_pf"] = {name: value * 1e12 for name, value in design.caps.items()}
    return entry


class MissError(ToolError):
    pass


def size_blocks(spec, figures, kit, table_dir="build/tables", signoff_corners=("tt", "ss", "ff"), candidates=None,
                simulate=None, listed=frozenset(), log=print, record_path=None):
    """Sizes, operating points and predicted figures of both blocks, and the record of the last stage.

    The write amplifier comes from the search among the candidates, and the
    return-bus follower from its own search, with the first usable write
    amplifier's slew driving the write charge. simulate runs the benches of
    a pair (laststage.Simulator); without it the first usable pair is kept
    and the last stage is recorded as not run. A block without a feasible
    design, or a last stage that takes no design, stops the tool unless
    listed holds the miss's figure.
    """
    from . import laststage, search
    from . import retbuf
    tables = {name: tablemod.load(name, table_dir, kit)
              for name in sorted(set(signoff_corners) | set(MARGIN_CORNERS))}
    low, high = spec.vin_range
    vret = spec["levels.vret_v"]

    # the write amplifier's search
    write_problem = problem(spec, figures, tables, signoff_corners)
    write_record, _, write_ranked = search.run(write_problem, candidates, fallbacks=search.RANKED)
    writes = _options("write_amp", write_ranked, tables, (low, high), low, spec, kit, listed, log)

    # the follower's search, with the first usable write amplifier
    first = next((option for option in writes if laststage.usable(option)), None)
    if first is None:
        raise MissError(f"{spec.variant}: write_amp: none of the {len(writes)} ranked designs keeps its margins "
                        f"with the table's lookups, nor has an operating point with them")
    ret_problem = problem_ret(spec, figures, tables, first.design, signoff_corners)
    ret_record, _, ret_ranked = retbuf.run(ret_problem, fallbacks=search.RANKED)
    rets = _options("ret_buf", ret_ranked, tables, (vret,), vret, spec, kit, listed, log)

    # the last stage
    if simulate is None:
        pair = next(((write, ret) for write in writes for ret in rets
                     if laststage.usable(write) and laststage.usable(ret)), None)
        stage_record = {"run": False, "why": "llascasizer size --model-only"}
        if pair is None:
            raise MissError(f"{spec.variant}: no pair of ranked designs keeps its margins with the table's lookups")
    else:
        stage = laststage.Stage(stage_bounds(spec), {"write_part": write_problem.settle_v * 1e3,
                                                     "return_part": ret_problem.settle_v * 1e3})
        count = iter(range(2, 2 + laststage.MOST_SEARCHES))

        def more(write, target_mv):
            again = dataclasses.replace(problem_ret(spec, figures, tables, write.design, signoff_corners),
                                        settle_v=target_mv * 1e-3)
            _, _, ranked = retbuf.run(again)
            feasible = [outcome for outcome in ranked if outcome.refused_by is None]
            found = _options("ret_buf", feasible, tables, (vret,), vret, spec, kit, listed, log,
                             f"S{next(count)}.") if feasible else []
            for option in found:
                option.searched_with = write.label
            return found

        pair, stage_record = laststage.choose(stage, writes, rets, simulate, list(signoff_corners), log=log,
                                              split=simulate.split, more=more)
        stage_record["run"] = True
        if record_path is not None:
            Path(record_path).parent.mkdir(parents=True, exist_ok=True)
            Path(record_path).write_text(json.dumps(stage_record, indent=2) + "\n")
        if pair is None:
            pair = _listed_best(spec, stage_record, writes, rets, listed)

    write, ret = pair
    result = {}
    result["write_amp"] = write_entry(spec, figures, tables, signoff_corners, write, write_problem, write_record)
    chosen_problem = ret_problem if write is first else problem_ret(spec, figures, tables, write.design,
                                                                     signoff_corners)
    result["ret_buf"] = ret_entry(spec, figures, tables, signoff_corners, ret, chosen_problem, ret_record)
    result["ret_buf"]["searched_with"] = getattr(ret, "searched_with", first.label)
    result["last_stage"] = stage_record
    return result


def stage_bounds(spec):
    """Bounds of the last stage's figures, from the limits and the specification file."""
    write, ret = spec.block("write_amp"), spec.block("ret_buf")
    return {
        "write_settle": spec.limit("write_settle") / write["settle_margin"],
        "vret": ret["vret_mv"],
        "write_supply": write["supply_ua"] + ret["supply_ua"],
        "write_amp_pm": write["pm_deg"],
        "ret_buf_closed_pm": ret["pm_deg"],
        "ret_buf_open_pm": ret["pm_deg"],
    }


def listed_key(variant, figure):
    return f"llascasizer:size:{variant}:{figure}"


def _refusal(block, outcome):
    return f"{block}_{outcome.refused_by.replace(' ', '_')}"


def _options(block, ranked, tables, levels, low, spec, kit, listed, log, prefix=""):
    """Last-stage options of a block's ranked designs.

    The feasible designs are the options. Where none is feasible, the one
    of least shortfall is the only option, and only where its miss is
    listed; otherwise the tool stops.
    """
    from . import laststage, netlist
    feasible = [outcome for outcome in ranked if outcome.refused_by is None]
    if not feasible:
        if not ranked:
            raise MissError(f"{spec.variant}: {block}: the search evaluated no design with an operating point")
        fallback = ranked[0]
        figure = _refusal(block, fallback)
        shown = {key: value for key, value in fallback.figures.items() if isinstance(value, (int, float))}
        message = (f"{spec.variant}: {block}: no feasible design; the one of least shortfall is refused by "
                   f"{fallback.refused_by} with {', '.join(f'{key} {value:.4g}' for key, value in shown.items())}")
        if figure not in listed:
            raise MissError(f"{message} (not listed as {listed_key(spec.variant, figure)} in signoff/pending)")
        log(f"{message}; listed as {listed_key(spec.variant, figure)}, so it goes on")
        feasible = list(ranked)

    options = []
    for rank, outcome in enumerate(feasible, 1):
        design = outcome.design
        label = f"{block} {prefix or design.topology.name}{rank}"
        option = laststage.Option(block, label, outcome.figures["supply_ua"], _predicted(block, outcome),
                                  netlist=lambda design=design: netlist.amplifier(
                                      block, dict(_design_entry(design), topology=design.topology.name), kit,
                                      spec.variant, "last stage"),
                                  usable=lambda outcome=outcome: _margins(block, outcome, tables, levels, low,
                                                                          spec.vdd))
        option.outcome, option.design = outcome, design
        options.append(option)
    return options


def _predicted(block, outcome):
    """Model figures of a design in the last stage's terms: its part of the settling error, its
    supply current and the figures of its own block."""
    figures = outcome.figures
    if block == "write_amp":
        return {"write_part": figures.get("settle_mv", math.inf), "write_supply": figures["supply_ua"],
                "write_amp_pm": figures.get("pm_deg", 0.0)}
    return {"return_part": figures.get("settle_mv", math.inf), "vret": abs(figures.get("vret_mv", math.inf)),
            "write_supply": figures["supply_ua"], "ret_buf_closed_pm": figures.get("pm_deg", 0.0),
            "ret_buf_open_pm": figures.get("pm_deg", 0.0)}


def _margins(block, outcome, tables, levels, low, vdd):
    """None where the design keeps its margins with the table's lookups, else the reason."""
    from . import search
    design = outcome.design
    try:
        ops = {(corner, level): dcop.operating_point(design, tables[corner], level, vdd)
               for corner in MARGIN_CORNERS for level in levels}
    except dcop.OperatingPointError as error:
        return f"no operating point with the lookups: {error}"
    worst, short = search.least_margin(design.topology, design, ops, low)
    outcome.checked = (ops, worst)
    if short > 0 and outcome.refused_by is None:
        return f"margin rule with the lookups: {worst[1]} {worst[0] * 1e3:.1f} mV at {worst[2]}, {worst[3]:.2f} V"
    return None


def _listed_best(spec, record, writes, rets, listed):
    """The simulated pair of least excess, where each of its misses is listed; otherwise the tool stops."""
    from . import laststage
    best = laststage.best_run(record)
    if best is None:
        raise MissError(f"{spec.variant}: write_amp and ret_buf: the last stage simulated no design "
                        f"({record.get('why')})")
    unlisted = [figure for figure in best["missed"] if figure not in listed]
    if unlisted:
        lines = []
        for figure in unlisted:
            blocks = " and ".join(laststage.FIGURES[figure][1])
            value = laststage.worst(best["simulated"], figure)
            lines.append(f"{blocks}: {figure} {value:.4g} {laststage.UNITS[figure]} against "
                         f"{record['bounds'][figure]:.4g} (not listed as {listed_key(spec.variant, figure)})")
        raise MissError(f"{spec.variant}: the last stage took no design of {len(record['designs'])} simulated "
                        f"({record.get('why')}); best {best['design']}: " + "; ".join(lines))
    record["taken_as_listed"] = best["design"]
    by_label = {option.label: option for option in (*writes, *rets)}
    return by_label[best["write_amp"]], by_label[best["ret_buf"]]


def write_entry(spec, figures, tables, signoff_corners, option, problem_, record):
    """sizes.json entry of the chosen write amplifier."""
    from . import search
    block = spec.block("write_amp")
    low, _ = spec.vin_range
    outcome = option.outcome
    design = outcome.design
    ops, worst = outcome.checked
    entry = _searched_entry(design, outcome, ops, worst)
    entry["exempt"] = {device.name: ("resistor" if device.role in topologies.RESISTOR_ROLES
                                     else f"output NMOS at {low:.2f} V")
                       for device in design.devices.values()
                       if search.exempt(design.topology, device, low, low)}
    entry["predicted"] = {}
    for corner in signoff_corners:
        op = dcop.operating_point(design, tables[corner], _middle(spec, "write_amp"), spec.vdd)
        load = loads(spec, figures, corner)["write_amp"]
        margin = amp.loop_margin(design, op, load)
        entry["predicted"][corner] = {
            "tail_ua": op["devices"][design.topology.tail]["current"] * 1e6,
            "quiescent_ua": op["devices"][design.topology.output_n]["current"] * 1e6,
            "supply_ua": dcop.supply_current(design.topology, op) * 1e6,
            "tau_ns": amp.closed_tau(design, op, load) * 1e9,
            "pm_deg": margin.pm_deg, "ugf_mhz": margin.ugf_hz / 1e6, "loop_db": margin.dc_db,
            "zout_ohm": amp.output_impedance(design, op, load, ZOUT_HZ),
        }
    entry["search_figures"] = outcome.figures
    entry["targets"] = {"supply_ua": block["supply_ua"], "max_fingers": block["max_fingers"],
                        "pm_deg": block["pm_deg"], "settle_mv": problem_.settle_v * 1e3,
                        "settle_margin": block["settle_margin"]}
    entry["search"] = dict(record, chosen=design.topology.name, option=option.label)
    return entry


def _searched_entry(design, outcome, ops, worst):
    """Sizes, margins and the verdict of a design chosen by a search, for sizes.json."""
    entry = _design_entry(design)
    entry["topology"] = design.topology.name
    entry["about"] = design.topology.about
    entry["meets"] = outcome.refused_by is None
    entry["misses"] = [] if outcome.refused_by is None else [outcome.refused_by]
    entry["margins_mv"] = {f"{corner}@{level:.2f}": {name: values["margin"] * 1e3
                                                    for name, values in op["devices"].items()}
                           for (corner, level), op in ops.items()}
    entry["least_margin"] = {"device": worst[1], "corner": worst[2], "level_v": worst[3],
                             "margin_mv": worst[0] * 1e3}
    return entry


def report(blocks):
    from . import laststage
    lines = []
    write = blocks.get("write_amp", {})
    if "search" in write:
        lines.append("write_amp search: best design of each candidate")
        lines.append("  candidate  evaluated  feasible  refused by (first constraint missed)")
        for name, entry in write["search"]["candidates"].items():
            refused = ", ".join(f"{reason} {count}" for reason, count in entry["refused"].items() if count)
            lines.append(f"  {name:<9}  {entry['evaluated']:9d}  {entry['feasible']:8d}  {refused}")
            best = entry["best"]
            if best:
                figures = best["figures"]
                text = ", ".join(f"{key} {figures[key]:.3g}" for key in ("supply_ua", "fingers", "pm_deg",
                                                                        "settle_mv") if key in figures)
                lines.append(f"             best: {best['refused_by'] or 'feasible'}; {text}")
        lines.append(f"  chosen: {write['search']['chosen']} ({write['search']['seconds']:.0f} s)")
    ret = blocks.get("ret_buf", {})
    if "search" in ret:
        entry = ret["search"]["candidates"][ret["topology"]]
        refused = ", ".join(f"{reason} {count}" for reason, count in entry["refused"].items() if count)
        lines.append(f"ret_buf search: {entry['evaluated']} designs, {entry['feasible']} feasible; refused by {refused} "
                     f"({ret['search']['seconds']:.0f} s)")
        for key, values in ret.get("path", {}).items():
            lines.append(f"  {key:<8} cell error at 23 ns {values['error_mv']['23']:+.3f} mV, return bus adds "
                         f"{values['share_mv']:+.3f} mV, lowest return bus {values['lowest_v']:.3f} V")
    stage = blocks.get("last_stage", {})
    if stage.get("run"):
        lines.append(f"last stage: {len(stage['designs'])} designs simulated, chosen "
                     f"{stage['chosen'] or 'none'} ({stage['seconds']:.0f} s)")
        for run in stage["designs"]:
            text = ", ".join(f"{figure} {laststage.worst(run['simulated'], figure):.4g}"
                             for figure in laststage.FIGURES)
            lines.append(f"  {run['design']}: {run['write_amp']}, {run['ret_buf']}; "
                         f"{'missed ' + ', '.join(run['missed']) if run['missed'] else 'met'}; {text}")
    elif stage:
        lines.append(f"last stage not run ({stage['why']})")
    for name in ("write_amp", "ret_buf"):
        entry = blocks[name]
        currents = ", ".join(f"{branch} {value:g} uA" for branch, value in entry["currents_ua"].items())
        lines.append(f"{name}{' ' + entry['topology'] if 'topology' in entry else ''}: {currents}, "
                     f"Cc {entry['cc_pf']:g} pF, {entry['fingers']} fingers")
        for corner, values in entry["predicted"].items():
            text = ", ".join(f"{key} {value:.3g}" for key, value in values.items())
            lines.append(f"  {corner:<3} {text}")
        least = entry["least_margin"]
        lines.append(f"  least VDS - VDSsat: {least['device']} {least['margin_mv']:.0f} mV "
                     f"at {least['corner']}, {least['level_v']:.2f} V")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# the search of the write amplifier
# ------------------------------------------------------------------------------
def problem(spec, figures, tables, signoff_corners=("tt", "ss", "ff")):
    """Targets, budgets and loads of the write amplifier's search."""
    from . import search
    block = spec.block("write_amp")
    low, high = spec.vin_range
    cells = {}
    for corner in signoff_corners:
        cells[corner] = dict(settling.cell_loads(spec, figures, corner), rout_ohm=spec["track.rout_ohm"])
    return search.Problem(
        tables=tables, vdd=spec.vdd, low=low, high=high,
        supply_a=block["supply_ua"] * 1e-6, max_fingers=block["max_fingers"],
        max_finger_um=block["max_finger_um"], pm_deg=block["pm_deg"],
        settle_v=spec.limit("write_settle") * 1e-3 / block["settle_margin"],
        blank_s=spec["timing.blank_ns"] * 1e-9,
        loads={corner: loads(spec, figures, corner)["write_amp"] for corner in signoff_corners},
        cells=cells)


# ------------------------------------------------------------------------------
# the search of the return-bus follower
# ------------------------------------------------------------------------------
def problem_ret(spec, figures, tables, write, signoff_corners=("tt", "ss", "ff"), kit=None):
    """Targets, budgets and loads of the return-bus follower's search, with the chosen write amplifier."""
    from . import kit as kitmod
    from . import retbuf
    kit = kit or kitmod.load()
    block = spec.block("ret_buf")
    low, high = spec.vin_range
    blank = spec["timing.blank_ns"] * 1e-9
    rest = {corner: {level: dcop.operating_point(write, tables[corner], level, spec.vdd, dcop.GridDevices)
                     for level in (low, high)} for corner in signoff_corners}
    cells = {corner: settling.cell_loads(spec, figures, corner) for corner in signoff_corners}
    corner_loads = {corner: loads(spec, figures, corner) for corner in signoff_corners}
    return retbuf.Problem(
        tables=tables, vdd=spec.vdd, vret=spec["levels.vret_v"], low=low, high=high,
        supply_a=block["supply_ua"] * 1e-6, max_fingers=block["max_fingers"],
        max_finger_um=block["max_finger_um"], pm_deg=block["pm_deg"], vret_v=block["vret_mv"] * 1e-3,
        settle_v=spec.limit("write_settle") * 1e-3 / spec["write_amp.settle_margin"] * block["settle_share"],
        blank_s=blank,
        loads={corner: {"closed": corner_loads[corner]["ret_buf_closed"], "open": corner_loads[corner]["ret_buf_open"]}
               for corner in signoff_corners},
        cells=cells, write=write, write_rest=rest, mismatch={kind: kit.mismatch(kind) for kind in ("nmos", "pmos")},
        ideal={(corner, direction): retbuf.ideal_step(write, rest[corner], tables[corner], cells[corner],
                                                      spec["levels.vret_v"], old, new, blank, spec.vdd)
               for corner in signoff_corners
               for direction, (old, new) in (("up", (low, high)), ("down", (high, low)))})


def ret_entry(spec, figures, tables, signoff_corners, option, problem_, record):
    """sizes.json entry of the chosen return-bus follower."""
    from . import retbuf
    block = spec.block("ret_buf")
    vret = problem_.vret
    outcome = option.outcome
    design = outcome.design
    ops, worst = outcome.checked
    entry = _searched_entry(design, outcome, ops, worst)
    entry["ratio"] = outcome.params.ratio
    entry["exempt"] = {}
    entry["predicted"], points = {}, {}
    for corner in signoff_corners:
        op = points[corner] = dcop.operating_point(design, tables[corner], vret, spec.vdd)
        corner_loads = loads(spec, figures, corner)
        closed, opened = (amp.loop_margin(design, op, corner_loads[key])
                          for key in ("ret_buf_closed", "ret_buf_open"))
        entry["predicted"][corner] = {
            "tail_ua": op["devices"][design.topology.tail]["current"] * 1e6,
            "quiescent_ua": op["devices"][design.topology.output_p]["current"] * 1e6,
            "replica_ua": op["devices"]["MR"]["current"] * 1e6,
            "supply_ua": dcop.supply_current(design.topology, op) * 1e6,
            "pm_closed_deg": closed.pm_deg, "ugf_closed_mhz": closed.ugf_hz / 1e6,
            "pm_open_deg": opened.pm_deg, "ugf_open_mhz": opened.ugf_hz / 1e6,
            "loop_db": opened.dc_db,
            "zout_ohm": amp.output_impedance(design, op, corner_loads["ret_buf_open"], ZOUT_HZ),
            "vret_error_mv": (op["node"]["OUT"] - vret) * 1e3,
            "gate_v": op["node"]["VG"],
        }
    entry["vret_sigma_mv"] = retbuf.vret_sigma(design, points["tt"], problem_.mismatch) * 1e3
    entry["path"] = path_prediction(spec, problem_, design, signoff_corners)
    entry["search_figures"] = outcome.figures
    entry["targets"] = {"supply_ua": block["supply_ua"], "max_fingers": block["max_fingers"],
                        "pm_deg": block["pm_deg"], "vret_mv": block["vret_mv"],
                        "settle_mv": problem_.settle_v * 1e3}
    entry["search"] = dict(record, option=option.label)
    return entry


def path_prediction(spec, problem_, design, corners):
    """Cell error of the write path with the chosen follower, on the model's finer time steps."""
    from . import retbuf
    found = {}
    for corner in corners:
        op = dcop.operating_point(design, problem_.tables[corner], problem_.vret, spec.vdd, dcop.GridDevices)
        for direction, (old, new) in (("up", (problem_.low, problem_.high)), ("down", (problem_.high, problem_.low))):
            step = retbuf.path_step(problem_.write, problem_.write_rest[corner], design, op, problem_.tables[corner],
                                    problem_.cells[corner], problem_.vret, old, new, problem_.blank_s, spec.vdd,
                                    retbuf.PREDICTION_STEPS)
            found[f"{corner}/{direction}"] = {
                "error_mv": {f"{moment:g}": value * 1e3 for moment, value in step["error_v"].items()},
                "ideal_error_mv": {f"{moment:g}": value * 1e3 for moment, value in step["ideal_error_v"].items()},
                "envelope_mv": step["envelope_v"] * 1e3,
                "share_mv": step["share_v"] * 1e3,
                "lowest_v": step["lowest_v"],
            }
    return found
