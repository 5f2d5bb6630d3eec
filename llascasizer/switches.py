# ------------------------------------------------------------------------------
# switches.py: on-resistance and charge of the cell switches
# ------------------------------------------------------------------------------
import math

import numpy as np

from . import ToolError


class SwitchError(ToolError):
    pass


def _bias(kind, level, vdd):
    """Gate drive and body bias of a closed device passing a level."""
    if kind == "nmos":
        return vdd - level, level
    return level, vdd - level


def conductance(table, mos, level, vdd):
    """Channel conductance of one closed device at VDS = 0, in S."""
    vgs, vsb = _bias(mos.kind, level, vdd)
    point = table.lookup(mos.kind, mos.w_um, mos.l_um, vgs, 0.0, vsb, mos.fingers, quantities=("gds",))
    return point["gds"]


def ron(table, devices, level, vdd):
    """On-resistance of a switch of one or two parallel devices, in ohm."""
    total = sum(conductance(table, mos, level, vdd) for mos in devices)
    return 1.0 / total if total > 0 else math.inf


def worst_level(resistance, low, high, step):
    """Level of the largest resistance in [low, high] and that resistance.

    The range is scanned in steps, and the largest sample is refined by a
    golden-section search between its neighbours.
    """
    if not (math.isfinite(low) and math.isfinite(high) and high >= low):
        raise SwitchError(f"level range {low:g} V to {high:g} V is not a range")
    if not step > 0:
        raise SwitchError(f"level step {step:g} V is not positive")
    count = max(1, int(math.ceil((high - low) / step - 1e-9)))
    levels = [low + (high - low) * index / count for index in range(count + 1)]
    values = [resistance(level) for level in levels]
    for level, value in zip(levels, values):
        if math.isnan(value):
            raise SwitchError(f"resistance at {level:.4f} V is not a number")
    best = max(range(len(levels)), key=lambda index: values[index])
    if math.isinf(values[best]):
        return levels[best], values[best]

    left = levels[max(best - 1, 0)]
    right = levels[min(best + 1, count)]
    ratio = (math.sqrt(5) - 1) / 2
    inner_left = right - ratio * (right - left)
    inner_right = left + ratio * (right - left)
    value_left, value_right = resistance(inner_left), resistance(inner_right)
    for _ in range(24):
        if value_left >= value_right:
            right, inner_right, value_right = inner_right, inner_left, value_left
            inner_left = right - ratio * (right - left)
            value_left = resistance(inner_left)
        else:
            left, inner_left, value_left = inner_left, inner_right, value_right
            inner_right = left + ratio * (right - left)
            value_right = resistance(inner_right)
    candidates = [(values[best], levels[best]), (value_left, inner_left), (value_right, inner_right)]
    value, level = max(candidates)
    return level, value


# ------------------------------------------------------------------------------
# capacitance and charge
# ------------------------------------------------------------------------------
def off_capacitance(table, mos, level, vdd):
    """Capacitance that an open device adds to the node at a level, in F.

    The gate sits at its off rail and the other terminal at that rail too, so
    the figure holds the overlap, the junction and what is left of the channel.
    """
    vds = level if mos.kind == "nmos" else vdd - level
    point = table.lookup(mos.kind, mos.w_um, mos.l_um, 0.0, vds, 0.0, mos.fingers, quantities=("cdd",))
    return point["cdd"]


def overlap(table, mos, vsb=0.0):
    """Overlap capacitance of one side of an open device, in F."""
    point = table.lookup(mos.kind, mos.w_um, mos.l_um, 0.0, 0.0, vsb, mos.fingers, quantities=("cgd",))
    return point["cgd"]


def off_overlap_charge(table, mos, swing, points=24):
    """Charge that an open device's overlap on one side couples as its gate
    moves a further swing away from that side, in C.

    The overlap shrinks as the region under it depletes, so the capacitance
    is integrated over the swing rather than taken at zero bias.
    """
    if swing <= 0:
        return 0.0
    levels = [swing * index / points for index in range(points + 1)]
    values = [table.lookup(mos.kind, mos.w_um, mos.l_um, 0.0, level, 0.0, mos.fingers,
                           quantities=("cgd",))["cgd"] for level in levels]
    return sum((values[index] + values[index + 1]) / 2 for index in range(points)) * swing / points


def released_charge(table, mos, level, vdd):
    """Charge that leaves the channel and both overlaps as a device opens, in C.

    The gate swings between the rails. Above threshold the tables give the
    channel and overlap charge, and below it only the overlaps couple. The
    figure is a magnitude; an nmos releases electrons and a pmos holes.
    """
    vgs, vsb = _bias(mos.kind, level, vdd)
    point = table.lookup(mos.kind, mos.w_um, mos.l_um, vgs, 0.0, vsb, mos.fingers, quantities=("qch", "qov"))
    return point["qch"] + point["qov"] + 2 * off_overlap_charge(table, mos, vdd - vgs)


def opening_step(table, devices, level, vdd, load_f, far_ohm, edge_s, near_ohm=0.0, steps=200):
    """Step that a switch leaves on its load as its gates ramp open, in V.

    The near side is held at the level through near_ohm. The load is load_f
    in series with far_ohm to a held node. Each gate ramps rail to rail in
    edge_s. While the channel conducts, the charge it releases is split
    evenly between its ends and then flows back through the channel, so a
    slow edge or a strongly driven switch leaves less on the load. Each
    device's channel and overlap charge come from the tables, and only the
    overlaps couple once the channel is off.
    """
    if not (load_f > 0 and edge_s > 0 and far_ohm >= 0 and near_ohm >= 0 and steps >= 1):
        raise SwitchError("opening step needs a positive load, edge and step count")
    ramps = []
    for mos in devices:
        vsb = level if mos.kind == "nmos" else vdd - level
        charges, conductances = [], []
        for index in range(steps + 1):
            share = index / steps
            vgs = (vdd * (1 - share) - level) if mos.kind == "nmos" else (level - vdd * share)
            if vgs > 0:
                point = table.lookup(mos.kind, mos.w_um, mos.l_um, vgs, 0.0, vsb, mos.fingers,
                                     quantities=("gds", "qch", "qov"))
                charges.append(0.5 * (point["qch"] + point["qov"]))
                conductances.append(point["gds"])
            else:
                charges.append(None)
                conductances.append(0.0)

        # below the source the overlap alone couples, integrated along the ramp
        off = [index for index, charge in enumerate(charges) if charge is None]
        if off:
            beyond = [-((vdd * (1 - index / steps) - level) if mos.kind == "nmos" else (level - vdd * index / steps))
                      for index in off]
            caps = [table.lookup(mos.kind, mos.w_um, mos.l_um, 0.0, swing, 0.0, mos.fingers,
                                 quantities=("cgd",))["cgd"] for swing in [0.0] + beyond]
            swings = [0.0] + beyond
            total = 0.0
            for position, index in enumerate(off):
                total += (caps[position] + caps[position + 1]) / 2 * (swings[position + 1] - swings[position])
                charges[index] = -total
        sign = 1.0 if mos.kind == "nmos" else -1.0
        ramps.append((sign, charges, conductances))

    # Electrons that leave an nmos lower the load, holes from a pmos raise it.
    # Each end receives the same current, and the channel carries the
    # difference of the two end voltages, the near one set by near_ohm alone.
    dt = edge_s / steps
    step = 0.0
    for index in range(1, steps + 1):
        released = sum(sign * (charges[index] - charges[index - 1]) for sign, charges, _ in ramps) / dt
        conductance = sum(conductances[index] for _, _, conductances in ramps)
        channel = conductance * ((near_ohm - far_ohm) * released - step) / (1 + conductance * (near_ohm + far_ohm))
        step += (released + channel) * dt / load_f
    return step


def inl(levels, errors):
    """Largest distance of the errors from their best-fit line, in their unit."""
    levels, errors = np.asarray(levels, dtype=float), np.asarray(errors, dtype=float)
    if levels.ndim != 1 or levels.shape != errors.shape or levels.size < 3:
        raise SwitchError("the ramp needs matching level and error lists of three values or more")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(errors))):
        raise SwitchError("the ramp holds a value that is not a finite number")
    if not np.all(np.diff(levels) > 0):
        raise SwitchError("the levels of the ramp do not rise")
    slope, offset = np.polyfit(levels, errors, 1)
    return float(np.max(np.abs(errors - (slope * levels + offset))))
