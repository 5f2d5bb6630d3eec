# ------------------------------------------------------------------------------
# kit.py: paths, corners, devices and layers of the process kit
# ------------------------------------------------------------------------------
import os
import re
import shutil
from dataclasses import dataclass, field
from pathlib import Path

from . import ToolError

SUPPORTED = ("ihp-sg13g2",)

# corner sections of cornerMOSlv and cornerCAP, in table order
MOS_CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")
CAP_CORNERS = {"tt": "cap_typ", "ss": "cap_wcs", "ff": "cap_bcs"}

# device names of the ngspice models
DEVICES = {
    "nmos": "sg13_lv_nmos",
    "pmos": "sg13_lv_pmos",
    "cmim": "cap_cmim",
}

# layers the project draws on, by their names in the kit's layer file
LAYER_NAMES = (
    "Activ.drawing", "GatPoly.drawing", "NWell.drawing", "pSD.drawing",
    "nSD.drawing", "Cont.drawing", "Metal1.drawing", "Metal1.pin",
    "Metal1.text", "Via1.drawing", "Metal2.drawing", "Metal2.pin",
    "Metal2.text", "Via2.drawing", "Metal3.drawing", "Metal3.pin",
    "Metal3.text", "Via3.drawing", "Metal4.drawing", "Metal4.pin",
    "Metal4.text", "Via4.drawing", "Metal5.drawing", "Metal5.pin",
    "Metal5.text", "MIM.drawing", "Vmim.drawing", "TopVia1.drawing",
    "TopMetal1.drawing", "TopMetal1.pin", "TopMetal1.text",
    "prBoundary.drawing",
)


class KitError(ToolError):
    pass


@dataclass
class Kit:
    name: str
    root: Path
    layers: dict = field(default_factory=dict)

    @property
    def tech(self):
        return self.root / "libs.tech"

    @property
    def models(self):
        return self.tech / "ngspice" / "models"

    @property
    def spiceinit(self):
        return self.tech / "ngspice" / ".spiceinit"

    @property
    def mos_lib(self):
        return self.models / "cornerMOSlv.lib"

    @property
    def cap_lib(self):
        return self.models / "cornerCAP.lib"

    @property
    def klayout_path(self):
        return self.tech / "klayout"

    @property
    def layer_file(self):
        return self.tech / "klayout" / "tech" / "sg13g2.lyp"

    def layer(self, name):
        """(layer, datatype) of a layer such as 'Metal1.drawing'."""
        if name not in self.layers:
            raise KitError(f"layer {name} is not in {self.layer_file}")
        return self.layers[name]

    def mos_corner(self, process):
        section = f"mos_{process}"
        if section not in MOS_CORNERS:
            raise KitError(f"no MOS corner '{process}' in {self.mos_lib.name}")
        return section

    def model_lines(self, process="tt"):
        """.lib lines that load the MOS and MIM models of one corner."""
        cap = CAP_CORNERS.get(process, "cap_typ")
        return [f".lib {self.mos_lib} {self.mos_corner(process)}",
                f".lib {self.cap_lib} {cap}"]

    def cmim(self, section="cap_typ"):
        """Area and fringe capacitance of cap_cmim in one corner, F/um2 and F/um."""
        sections = dict(re.findall(r"(?ims)^\.lib\s+(\w+)\s*$(.*?)^\.endl", self.cap_lib.read_text()))
        params = {key.lower(): value for key, value in sections.items()}.get(section.lower())
        area = re.search(r"(?im)^\.param\s+cap_carea\s*=\s*([-+*.\deE]+)\s*$", params or "")
        model = self.models / "capacitors_mod.lib"
        fringe = re.search(r"(?i)model\s+cmim_core\b.*?\bCJSW\s*=\s*([-+.\deE]+)",
                           model.read_text() if model.is_file() else "")
        if not area or not fringe:
            raise KitError(f"no cap_cmim area or fringe term for {section} in {self.cap_lib.name}")
        value = 1.0
        for factor in area.group(1).split("*"):
            try:
                value *= float(factor)
            except ValueError:
                raise KitError(f"cap_carea of {section} is not a product of numbers: {area.group(1)}") from None
        return value, float(fringe.group(1))

    def mismatch(self, kind):
        """Pelgrom coefficients of a device from the kit's mismatch library.

        Returns (A of VT in V um, A of the relative mobility in um), the
        one-sigma values that the models divide by sqrt(W L m) in um2.
        """
        path = self.models / "sg13g2_moslv_mismatch.lib"
        if not path.is_file():
            raise KitError(f"mismatch library {path} is missing")
        text = path.read_text()
        found = []
        for name in ("delvto_mm", "factuo_mm"):
            match = re.search(rf"(?im)^\.param\s+sg13g2_lv_{kind}_{name}\s*=\s*([-+.\deE]+)\s*$", text)
            if not match:
                raise KitError(f"{path.name} has no sg13g2_lv_{kind}_{name}")
            found.append(float(match.group(1)))
        return tuple(found)

    def place_spiceinit(self, folder):
        """Copy the kit's .spiceinit beside a deck."""
        folder = Path(folder)
        folder.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(self.spiceinit, folder / ".spiceinit")
        return folder / ".spiceinit"

    def environment(self):
        """Environment for an ngspice run that reads the kit's .spiceinit."""
        env = dict(os.environ)
        env["PDK_ROOT"] = str(self.root.parent)
        env["PDK"] = self.name
        env["OMP_NUM_THREADS"] = "1"
        return env


def read_layers(path):
    """Names and GDS numbers from a KLayout layer-properties file."""
    path = Path(path)
    if not path.is_file():
        raise KitError(f"layer file {path} is missing")
    text = path.read_text()
    layers = {}
    for block in re.findall(r"<properties>(.*?)</properties>", text, re.S):
        name = re.search(r"<name>\s*([\w.]+)\s*</name>", block)
        source = re.search(r"<source>\s*(\d+)/(\d+)", block)
        if name and source:
            layers[name.group(1)] = (int(source.group(1)), int(source.group(2)))
    missing = [name for name in LAYER_NAMES if name not in layers]
    if missing:
        raise KitError(f"layer file {path} lacks {', '.join(missing)}")
    return layers


def load(name=None, pdk_root=None):
    """The kit named by the argument or $PDK, under $PDK_ROOT."""
    name = name or os.environ.get("PDK") or SUPPORTED[0]
    if name not in SUPPORTED:
        raise KitError(f"unknown kit '{name}': llascasizer supports {', '.join(SUPPORTED)}")
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set")
    root = Path(pdk_root) / name
    if not root.is_dir():
        raise KitError(f"kit '{name}' is not installed under {pdk_root}")
    kit = Kit(name=name, root=root)
    for path in (kit.mos_lib, kit.cap_lib, kit.spiceinit):
        if not path.is_file():
            raise KitError(f"kit '{name}' lacks {path}")
    kit.layers = read_layers(kit.layer_file)
    return kit
