# ------------------------------------------------------------------------------
# netlist.py: SPICE netlists rendered from the Jinja2 templates
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path

import jinja2

from . import kit as kitmod
from . import sizes as sizemod

TEMPLATES = Path(__file__).resolve().parent / "templates"


def _environment():
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(str(TEMPLATES)),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _um(value):
    return f"{value:.3f}".rstrip("0").rstrip(".")


def _device(mos):
    return {"w": _um(mos.w_um), "l": _um(mos.l_um), "ng": mos.fingers}


def sca_cell(cell_sizes, kit, source="build/VARIANT/sizes.json"):
    """Netlist text of sca_cell for one variant's sizes."""
    switches = cell_sizes.switches
    values = {
        "variant": cell_sizes.variant,
        "source": source,
        "units": cell_sizes.units,
        "unit": _um(cell_sizes.unit_um),
        "cs_ff": cell_sizes.cs_f(kit) * 1e15,
        "nmos": kitmod.DEVICES["nmos"],
        "pmos": kitmod.DEVICES["pmos"],
        "cmim": kitmod.DEVICES["cmim"],
        "s1n": _device(switches["s1"]["nmos"]),
        "s1p": _device(switches["s1"]["pmos"]),
        "s2n": _device(switches["s2"]["nmos"]),
        "s3n": _device(switches["s3"]["nmos"]),
        "s3p": _device(switches["s3"]["pmos"]),
        "s4n": _device(switches["s4"]["nmos"]),
    }
    return _environment().get_template("sca_cell.spice.j2").render(**values)


def write(variant, out_dir, kit=None, sizes_path=None):
    """Netlist of one variant from a sizes.json or a hand TOML file.

    Without sizes_path the sizes come from build/VARIANT/sizes.json.
    """
    kit = kit or kitmod.load()
    source = Path(sizes_path) if sizes_path else sizemod.json_path(variant)
    cell_sizes = sizemod.read(variant, source)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "sca_cell.spice"
    path.write_text(sca_cell(cell_sizes, kit, source.as_posix()))
    return path


def write_blocks(variant, out_dir, kit=None, sizes_path=None):
    """Netlists of write_amp and ret_buf from a sizes.json."""
    kit = kit or kitmod.load()
    source = Path(sizes_path) if sizes_path else sizemod.json_path(variant)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    paths = []
    for name in BLOCKS:
        block = sizemod.read_block(source, name, variant)
        path = out_dir / f"{name}.spice"
        path.write_text(amplifier(name, block, kit, variant, source.as_posix()))
        paths.append(path)
    return paths


# ------------------------------------------------------------------------------
# write amplifier and return-bus follower
# ------------------------------------------------------------------------------
BLOCKS = ("write_amp", "ret_buf")

# largest side of one unit of a decoupling or gate capacitor
DECOUPLING_SIDE_UM = 20.0


def cmim_side(capacitance_f, kit, section="cap_typ"):
    """Side of a square cap_cmim of a capacitance, on the 5 nm grid."""
    if not capacitance_f > 0:
        raise sizemod.SizeError(f"a cap_cmim of {capacitance_f!r} F cannot be drawn")
    area, fringe = kit.cmim(section)
    side = (-4 * fringe + math.sqrt(16 * fringe ** 2 + 4 * area * capacitance_f)) / (2 * area)
    side = round(side / 0.005) * 0.005
    if not sizemod.MIM_MIN_UM <= side <= sizemod.MIM_MAX_UM:
        raise sizemod.SizeError(f"a cap_cmim of {capacitance_f * 1e15:.1f} fF needs a side of {side:.3f} um, "
                                f"outside {sizemod.MIM_MIN_UM} to {sizemod.MIM_MAX_UM} um")
    return side


def mim_units(capacitance_f, kit):
    """Equal square cap_cmim units of a capacitance, each at most DECOUPLING_SIDE_UM a side."""
    area, fringe = kit.cmim()
    largest = area * DECOUPLING_SIDE_UM ** 2 + fringe * 4 * DECOUPLING_SIDE_UM
    units = max(1, math.ceil(capacitance_f / largest - 1e-9))
    return {"units": units, "side": _um(cmim_side(capacitance_f / units, kit))}


def _row(device, entry):
    return {"name": device, "drain": entry["drain"], "gate": entry["gate"], "source": entry["source"],
            "bulk": entry["bulk"], "model": kitmod.DEVICES[entry["kind"]], "w": _um(entry["w_um"]),
            "l": _um(entry["l_um"]), "ng": entry["fingers"]}


def searched(name, block, kit, variant, source="build/VARIANT/sizes.json"):
    """Netlist text of a block chosen by the search, from its topology's template."""
    from . import topology as topologies
    candidate = topologies.TOPOLOGIES.get(block.get("topology"))
    if candidate is None:
        raise sizemod.SizeError(f"{source}: {name} names no candidate topology ({block.get('topology')!r})")
    devices = block["devices"]
    listed = [device for _, names in candidate.groups for device in names]
    missing = [device for device in listed if device not in devices]
    extra = [device for device in devices if device not in listed]
    if missing or extra:
        raise sizemod.SizeError(f"{source}: {name} does not match candidate {candidate.name} "
                                f"(missing {', '.join(missing) or 'none'}, extra {', '.join(extra) or 'none'})")
    groups = [(group, [_row(device, devices[device]) for device in names]) for group, names in candidate.groups]
    miller = [{"name": cap, "node": node, "side": _um(cmim_side(block["cc_pf"] * 1e-12 * share, kit))}
              for cap, node, share in candidate.miller]
    caps = block.get("caps_pf", {})
    if not isinstance(caps, dict):
        raise sizemod.SizeError(f"{source}: {name} caps_pf is {caps!r}, not a table")
    grounded = []
    for cap, node, variable in candidate.grounded:
        value = caps.get(variable)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or value < 0:
            raise sizemod.SizeError(f"{source}: {name} capacitor {cap} is {value!r} pF")
        if value > 0:
            grounded.append(dict(cap=cap, node=node, **mim_units(value * 1e-12, kit)))
    currents = ", ".join(f"{branch} {value:g} uA" for branch, value in block["currents_ua"].items())
    values = {"name": name, "variant": variant, "source": source, "topology": candidate.name,
              "currents": currents, "groups": groups, "miller": miller, "cmim": kitmod.DEVICES["cmim"],
              "grounded": [{"name": entry["cap"], "node": entry["node"], "side": entry["side"],
                            "units": entry["units"]} for entry in grounded]}
    return _environment().get_template(candidate.template).render(**values)


def amplifier(name, block, kit, variant, source="build/VARIANT/sizes.json"):
    """Netlist text of write_amp or ret_buf from its entry in sizes.json."""
    return searched(name, block, kit, variant, source)


# ------------------------------------------------------------------------------
# benches at the variant's levels
# ------------------------------------------------------------------------------
ROOT = TEMPLATES.parent.parent

# every bench of a variant: its source, the .param lines of its levels and
# those of the buses whose wiring it carries
BENCHES = {"write": ("benches/write/write.sp", ("level_low", "vrefw_v", "vcmr_v"), ("write", "return")),
           "loop": ("benches/loop/loop.sp", ("vin_v", "vrefw_v", "vcmr_v"), ("write", "return")),
           "vret": ("benches/vret/vret.sp", ("vrefw_v",), ("return",)),
           "powerup": ("benches/powerup/powerup.sp", ("vrefw_v",), ("return",))}

# .param lines of each bus's wiring, and their fields of the specification file
WIRING = {"write": {"write_pf": "buses.write_pf", "write_ohm": "buses.write_ohm"},
          "return": {"return_pf": "buses.return_pf", "return_ohm": "buses.return_ohm"}}


def bench_levels(spec):
    low, high = spec.vin_range
    return {"level_low": low, "vin_v": (low + high) / 2, "vrefw_v": spec["levels.vret_v"],
            "vcmr_v": spec["levels.vcmr_v"]}


def bench_wiring(spec, buses=tuple(WIRING)):
    """The wiring .params of the named buses, pF and ohm, from the specification file."""
    return {name: spec[field] for bus in buses for name, field in WIRING[bus].items()}


def _set_param(lines, name, text, source):
    pattern = re.compile(rf"^\.param\s+{name}\s*=")
    found = [index for index, line in enumerate(lines) if pattern.match(line)]
    if len(found) != 1:
        raise sizemod.SizeError(f"{source} has {len(found)} lines '.param {name}', not one")
    width = len(lines[found[0]]) - len(lines[found[0]].split("=", 1)[1].lstrip())
    lines[found[0]] = f"{lines[found[0]][:width]}{text}"


def bench(name, spec, root=ROOT):
    """A bench of the project with the levels and bus wiring of a specification file and the
    netlists beside it."""
    source, names, buses = BENCHES[name]
    lines = (Path(root) / source).read_text().splitlines()
    levels = bench_levels(spec)
    for level in names:
        _set_param(lines, level, f"{levels[level]:.4g}", source)
    for param, value in bench_wiring(spec, buses).items():
        _set_param(lines, param, f"{value:.6g}", source)
    out = [lines[0], f"* Generated by llascasizer netlist from {source} with the levels and bus wiring of "
                     f"{spec.path.name}; do not edit."]
    for line in lines[1:]:
        match = re.match(r"^\.include\s+\S*/(\w+\.spice)\s*$", line)
        out.append(f".include ../{match.group(1)}" if match else line)
    return "\n".join(out) + "\n"


def write_benches(spec, out_dir, root=ROOT):
    """Every bench of a variant into OUT_DIR/benches/, each rendered before the first is written."""
    texts = {name: bench(name, spec, root) for name in BENCHES}
    folder = Path(out_dir) / "benches"
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for name, text in texts.items():
        path = folder / f"{name}.sp"
        path.write_text(text)
        paths.append(path)
    return paths
