# ------------------------------------------------------------------------------
# netlist.py: SPICE netlists rendered from the Jinja2 templates
# ------------------------------------------------------------------------------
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
