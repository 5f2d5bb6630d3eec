# ------------------------------------------------------------------------------
# writepath.py: sizes and predictions of write_amp and ret_buf
# ------------------------------------------------------------------------------
import dataclasses

from . import amplifier as amp
from . import tables as tablemod

# corners of the margin rule of design review R1
MARGIN_CORNERS = ("ss", "ff", "ss_cold")

# the output NMOS of the write amplifier may enter triode at the bottom of the range
EXEMPT_DEVICE = ("write_amp", "MON")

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

    Every open S1 and S2 of the row loads its bus, and the decoupling MIM
    units follow the corner.
    """
    cells = spec["cells"]
    switches = figures["switches"]
    mim = figures["corners"][corner]["mim_scale"]
    write_bus = spec["write_amp.wiring_pf"] * 1e-12 + cells * switches["s1"][corner]["bus_ff"] * 1e-15
    return_bus = (spec["ret_buf.wiring_pf"] + mim * spec["ret_buf.decoupling_pf"]) * 1e-12 \
        + cells * switches["s2"][corner]["bus_ff"] * 1e-15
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


def supply_current(op):
    """Current drawn from VDD by the devices whose source sits on it."""
    return sum(values["current"] for name, values in op["devices"].items()
               if name in SUPPLY_DEVICES)


# devices that draw from VDD, each branch once
SUPPLY_DEVICES = ("MB2", "MB5", "MB8", "MB6", "MR4", "MT", "M5A", "M5B", "MOP")


def _design_entry(design, block):
    entry = {
        "cc_pf": design.cc_f * 1e12,
        "currents_ua": {branch: value * 1e6 for branch, value in design.currents.items()},
        "fingers": sum(device.fingers for device in design.devices.values()),
        "devices": {name: dataclasses.asdict(device) for name, device in design.devices.items()},
        "decoupling_pf": block.get("decoupling_pf", 0.0),
    }
    return entry


def size_blocks(spec, figures, kit, table_dir="build/tables", signoff_corners=("tt", "ss", "ff")):
    """Sizes, operating points and predicted figures of both blocks.

    Raises amplifier.AmplifierError when a device misses the margin rule.
    """
    tables = {name: tablemod.load(name, table_dir, kit)
              for name in sorted(set(signoff_corners) | set(MARGIN_CORNERS))}
    vdd = spec.vdd
    result, margins = {}, []
    for name in spec_blocks():
        block = spec.block(name)
        design = amp.size(name, block, tables["tt"], vin=_middle(spec, name), vdd=vdd)
        entry = _design_entry(design, block)

        # margins at both ends of the range
        entry["margins_mv"] = {}
        for corner in MARGIN_CORNERS:
            for level in _levels(spec, name):
                op = amp.operating_point(design, tables[corner], level, vdd)
                key = f"{corner}@{level:.2f}"
                entry["margins_mv"][key] = {device: values["margin"] * 1e3
                                            for device, values in op["devices"].items()}
                margins += [amp.Margin(name, device, corner, level, values["margin"])
                            for device, values in op["devices"].items()]

        # small-signal figures at mid-range
        entry["predicted"] = {}
        for corner in signoff_corners:
            op = amp.operating_point(design, tables[corner], _middle(spec, name), vdd)
            corner_loads = loads(spec, figures, corner)
            values = {
                "tail_ua": op["devices"]["MT"]["current"] * 1e6,
                "cascode_ua": op["devices"]["M4B"]["current"] * 1e6,
                "quiescent_ua": op["quiescent"] * 1e6,
                "supply_ua": supply_current(op) * 1e6 + block["iref_ua"],
            }
            if name == "write_amp":
                load = corner_loads["write_amp"]
                margin = amp.loop_margin(design, op, load)
                values.update({
                    "tau_ns": amp.closed_tau(design, op, load) * 1e9,
                    "pm_deg": margin.pm_deg, "ugf_mhz": margin.ugf_hz / 1e6, "loop_db": margin.dc_db,
                    "zout_ohm": amp.output_impedance(design, op, load, ZOUT_HZ),
                })
            else:
                closed, opened = (amp.loop_margin(design, op, corner_loads[key])
                                  for key in ("ret_buf_closed", "ret_buf_open"))
                gain = 10 ** (opened.dc_db / 20)
                values.update({
                    "tau_ns": amp.closed_tau(design, op, corner_loads["ret_buf_closed"]) * 1e9,
                    "pm_closed_deg": closed.pm_deg, "ugf_closed_mhz": closed.ugf_hz / 1e6,
                    "pm_open_deg": opened.pm_deg, "ugf_open_mhz": opened.ugf_hz / 1e6,
                    "loop_db": opened.dc_db,
                    "zout_ohm": amp.output_impedance(design, op, corner_loads["ret_buf_open"], ZOUT_HZ),
                    "vret_error_mv": -spec["levels.vret_v"] / (1 + gain) * 1e3,
                })
            entry["predicted"][corner] = values
        entry["targets"] = {key: block[key] for key in ("slew_ns", "tau_ns", "pm_deg")}
        result[name] = entry

    low = spec.vin_range[0]
    worst = amp.check_margins(margins, exempt={(*EXEMPT_DEVICE, round(low, 6))})
    for name in result:
        result[name]["least_margin"] = None
    result[worst.block]["least_margin"] = {"device": worst.device, "corner": worst.corner,
                                           "level_v": worst.level_v, "margin_mv": worst.margin_v * 1e3}
    return result


def spec_blocks():
    return ("write_amp", "ret_buf")


def report(blocks):
    lines = []
    for name, entry in blocks.items():
        currents = entry["currents_ua"]
        lines.append(f"{name}: tail {currents['tail']:g} uA, cascode branches {currents['casc']:g} uA, "
                     f"output {currents['quiescent']:g} uA, Cc {entry['cc_pf']:g} pF, {entry['fingers']} fingers")
        for corner, values in entry["predicted"].items():
            text = ", ".join(f"{key} {value:.3g}" for key, value in values.items())
            lines.append(f"  {corner:<3} {text}")
        if entry["least_margin"]:
            least = entry["least_margin"]
            lines.append(f"  least VDS - VDSsat of both blocks: {least['device']} {least['margin_mv']:.0f} mV "
                         f"at {least['corner']}, {least['level_v']:.2f} V")
    return "\n".join(lines)
