# ------------------------------------------------------------------------------
# writepath.py: sizes and predictions of write_amp and ret_buf
# ------------------------------------------------------------------------------
import dataclasses

from . import amplifier as amp
from . import dcop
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


def buses(spec, figures, corner):
    """Write bus, return bus and the corner's MIM scale, from the predicted switch figures.

    Every open S1 and S2 of the row loads its bus. The follower's
    decoupling capacitor is part of its design, not of the bus.
    """
    cells = spec["cells"]
    switches = figures["switches"]
    mim = figures["corners"][corner]["mim_scale"]
    write_bus = spec["buses.write_pf"] * 1e-12 + cells * switches["s1"][corner]["bus_ff"] * 1e-15
    return_bus = spec["buses.return_pf"] * 1e-12 + cells * switches["s2"][corner]["bus_ff"] * 1e-15
    return write_bus, return_bus, mim


def loads(spec, figures, corner):
    """Loads of both blocks at one corner, from the predicted switch figures."""
    switches = figures["switches"]
    cs_f = figures["corners"][corner]["cs_pf"] * 1e-12
    ron1 = switches["s1"][corner]["ron_ohm"]
    ron2 = switches["s2"][corner]["ron_ohm"]
    write_bus, return_bus, mim = buses(spec, figures, corner)
    return {
        "write_amp": amp.Load(write_bus, ron1 + ron2 + spec["track.rout_ohm"], cs_f, mim),
        "ret_buf_closed": amp.Load(return_bus, ron1 + ron2, cs_f, mim),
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


def size_blocks(spec, figures, kit, table_dir="build/tables", signoff_corners=("tt", "ss", "ff"), candidates=None):
    """Sizes, operating points and predicted figures of both blocks.

    The write amplifier comes from the search among the candidates, and the
    return-bus follower from its own search, with the chosen write
    amplifier's slew driving the write charge.
    """
    tables = {name: tablemod.load(name, table_dir, kit)
              for name in sorted(set(signoff_corners) | set(MARGIN_CORNERS))}
    result = {}
    result["write_amp"] = search_write(spec, figures, tables, signoff_corners, candidates)

    # the return-bus follower, searched with the chosen write amplifier driving the write charge
    write = amp.design_from("write_amp", result["write_amp"])
    result["ret_buf"] = search_ret(spec, figures, tables, signoff_corners, write)
    return result


def search_write(spec, figures, tables, signoff_corners, candidates=None):
    """The write amplifier chosen by the search, checked with the table's lookups.

    The search works on grid slices of the tables. The feasible designs of
    least current are checked again with full lookups, and the first whose
    margins hold is chosen. Where no design is feasible, the one of least
    shortfall is kept and its misses are named.
    """
    from . import search
    block = spec.block("write_amp")
    problem_ = problem(spec, figures, tables, signoff_corners)
    record, outcomes, ranked = search.run(problem_, candidates)
    low, high = spec.vin_range
    levels = (low, high)

    outcome, ops, worst, checks = check_ranked("write_amp", ranked, tables, levels, low, spec.vdd)
    design = outcome.design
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
    entry["search"] = dict(record, checked=checks, chosen=design.topology.name)
    return entry


def check_ranked(name, ranked, tables, levels, low, vdd):
    """The first ranked design whose margins hold with the table's lookups, or the fallback.

    Returns the outcome, its operating points at the margin corners and
    levels, its least margin, and a record of every design checked.
    """
    from . import search
    checks = []
    for outcome in ranked:
        design = outcome.design
        record = {"topology": design.topology.name, "supply_ua": outcome.figures.get("supply_ua")}
        try:
            ops = {(corner, level): dcop.operating_point(design, tables[corner], level, vdd)
                   for corner in MARGIN_CORNERS for level in levels}
        except dcop.OperatingPointError as error:
            checks.append(dict(record, refused=str(error)))
            continue
        worst, short = search.least_margin(design.topology, design, ops, low)
        checks.append(dict(record, least_margin_mv=worst[0] * 1e3, device=worst[1], corner=worst[2],
                           level_v=worst[3]))
        if short == 0 or outcome.refused_by is not None:
            return outcome, ops, worst, checks
    raise amp.AmplifierError(f"{name}: none of the {len(checks)} designs of least current keeps its "
                             f"margins with the table's lookups, nor has an operating point with them")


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
    for name, entry in blocks.items():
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
    from . import search, settling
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
    from . import retbuf, settling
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


def search_ret(spec, figures, tables, signoff_corners, write):
    """The return-bus follower chosen by the search, checked with the table's lookups."""
    from . import retbuf, search
    block = spec.block("ret_buf")
    problem_ = problem_ret(spec, figures, tables, write, signoff_corners)
    record, best, ranked = retbuf.run(problem_)
    vret = problem_.vret

    outcome, ops, worst, checks = check_ranked("ret_buf", ranked, tables, (vret,), vret, spec.vdd)
    design = outcome.design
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
    entry["search"] = dict(record, checked=checks)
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
