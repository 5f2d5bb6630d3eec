# ------------------------------------------------------------------------------
# sizes.py: device sizes of the storage cell
# ------------------------------------------------------------------------------
import json
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ToolError

ROOT = Path(__file__).resolve().parent.parent
SIZES_DIR = ROOT / "specs" / "hand"

# drawn limits of the lv devices and of one MIM unit
L_MIN_UM = 0.13
W_FINGER_MIN_UM = 0.30   # one contact per column, as the MOS primitive draws
MIM_MIN_UM = 1.14
MIM_MAX_UM = 75.0
GRID_UM = 0.005

SWITCHES = {
    "s1": ("nmos", "pmos"),
    "s2": ("nmos",),
    "s3": ("nmos", "pmos"),
    "s4": ("nmos",),
}


class SizeError(ToolError):
    pass


@dataclass(frozen=True)
class Mos:
    kind: str
    w_finger_um: float
    fingers: int
    l_um: float

    @property
    def w_um(self):
        return self.w_finger_um * self.fingers


@dataclass(frozen=True)
class CellSizes:
    variant: str
    units: int
    unit_um: float
    switches: dict

    def cs_f(self, kit, section="cap_typ"):
        """Cs from the kit's area and fringe terms of cap_cmim in one corner."""
        area, fringe = kit.cmim(section)
        return self.units * (area * self.unit_um ** 2 + fringe * 4 * self.unit_um)


def _number(table, key, where, kind=float):
    if key not in table:
        raise SizeError(f"{where}: size '{key}' is missing")
    value = table[key]
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SizeError(f"{where}: size '{key}' = {value!r} is not a whole number")
        return value
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SizeError(f"{where}: size '{key}' = {value!r} is not a number")
    return float(value)


def _on_grid(value, key, where):
    steps = value / GRID_UM
    if abs(steps - round(steps)) > 1e-6:
        raise SizeError(f"{where}: size '{key}' = {value} um is off the {GRID_UM} um grid")


def _mos(table, kind, where):
    where = f"{where}.{kind}"
    if not isinstance(table, dict):
        raise SizeError(f"{where}: table is missing")
    w = _number(table, "w_finger_um", where)
    fingers = _number(table, "fingers", where, int)
    length = _number(table, "l_um", where)
    if w < W_FINGER_MIN_UM:
        raise SizeError(f"{where}: w_finger_um = {w} is below {W_FINGER_MIN_UM} um")
    if length < L_MIN_UM:
        raise SizeError(f"{where}: l_um = {length} is below {L_MIN_UM} um")
    if fingers < 1:
        raise SizeError(f"{where}: fingers = {fingers} is below 1")
    _on_grid(w, "w_finger_um", where)
    _on_grid(length, "l_um", where)
    return Mos(kind, w, fingers, length)


def parse(data, variant, where="sizes"):
    """Validated sizes from the parsed TOML of one variant."""
    cs = data.get("cs")
    if not isinstance(cs, dict):
        raise SizeError(f"{where}: table [cs] is missing")
    units = _number(cs, "units", f"{where}.cs", int)
    unit_um = _number(cs, "unit_um", f"{where}.cs")
    if units < 1:
        raise SizeError(f"{where}.cs: units = {units} is below 1")
    if not MIM_MIN_UM <= unit_um <= MIM_MAX_UM:
        raise SizeError(f"{where}.cs: unit_um = {unit_um} is outside {MIM_MIN_UM} to {MIM_MAX_UM} um")
    _on_grid(unit_um, "unit_um", f"{where}.cs")

    switches = {}
    for name, kinds in SWITCHES.items():
        table = data.get(name)
        if not isinstance(table, dict):
            raise SizeError(f"{where}: table [{name}] is missing")
        switches[name] = {kind: _mos(table.get(kind), kind, f"{where}.{name}") for kind in kinds}
    return CellSizes(variant, units, unit_um, switches)


def load(variant, folder=None):
    return _toml(Path(folder or SIZES_DIR) / f"{variant}.toml", variant)


def _toml(path, variant):
    if not path.is_file():
        raise SizeError(f"no sizes for variant '{variant}': {path} is missing")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise SizeError(f"{path}: {error}") from None
    return parse(data, variant, where=path.name)


# ------------------------------------------------------------------------------
# sizes.json written by llascasizer size
# ------------------------------------------------------------------------------
JSON_FORMAT = 1


def json_path(variant, build="build"):
    return Path(build) / variant / "sizes.json"


def cell_table(cell_sizes):
    """The [cs] and switch tables of one variant, as the hand TOML holds them."""
    table = {"cs": {"units": cell_sizes.units, "unit_um": cell_sizes.unit_um}}
    for name, devices in cell_sizes.switches.items():
        table[name] = {kind: {"w_finger_um": mos.w_finger_um, "fingers": mos.fingers, "l_um": mos.l_um}
                       for kind, mos in devices.items()}
    return table


def write_json(path, cell_sizes, generator, predicted, blocks=None, settling=None):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    data = {
        "format": JSON_FORMAT,
        "generator": generator,
        "variant": cell_sizes.variant,
        "cell": cell_table(cell_sizes),
        "predicted": predicted,
    }
    if blocks is not None:
        data["blocks"] = blocks
    if settling is not None:
        data["settling"] = settling
    path.write_text(json.dumps(data, indent=2, sort_keys=False) + "\n")
    return path


def read_json(path, variant=None):
    """Sizes and predicted figures of one variant from its sizes.json."""
    path = Path(path)
    if not path.is_file():
        raise SizeError(f"{path} is missing; run 'llascasizer size specs/VARIANT.toml'")
    try:
        data = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise SizeError(f"{path}: {error}") from None
    if not isinstance(data, dict) or data.get("format") != JSON_FORMAT:
        raise SizeError(f"{path} is not a sizes file of format {JSON_FORMAT}")
    name = data.get("variant")
    if not isinstance(name, str) or (variant is not None and name != variant):
        raise SizeError(f"{path} holds the variant {name!r}, not {variant!r}")
    for section in ("cell", "predicted"):
        if not isinstance(data.get(section), dict):
            raise SizeError(f"{path} lacks its '{section}' section")
    return parse(data["cell"], name, where=path.name), data["predicted"]


def read(variant, path=None, build="build"):
    """Sizes of one variant from a sizes.json or from a hand TOML file."""
    path = Path(path) if path else json_path(variant, build)
    if path.suffix == ".toml":
        return _toml(path, variant)
    return read_json(path, variant)[0]


# fields of every device of write_amp and ret_buf in sizes.json
BLOCK_DEVICE_FIELDS = {"kind": str, "role": str, "drain": str, "gate": str, "source": str, "bulk": str,
                       "branch": str, "w_um": float, "l_um": float, "fingers": int}


def read_block(path, name, variant=None):
    """One amplifier's entry of sizes.json, with every device checked."""
    path = Path(path)
    read_json(path, variant)
    data = json.loads(path.read_text())
    blocks = data.get("blocks")
    if not isinstance(blocks, dict) or not isinstance(blocks.get(name), dict):
        raise SizeError(f"{path} holds no sizes of {name}; run 'llascasizer size specs/VARIANT.toml'")
    block = blocks[name]
    where = f"{path.name}.blocks.{name}"
    if not 0.05 <= _number(block, "cc_pf", where) <= 10.0:
        raise SizeError(f"{where}: cc_pf = {block['cc_pf']} is outside 0.05 to 10 pF")
    currents = block.get("currents_ua")
    if not isinstance(currents, dict):
        raise SizeError(f"{where}: currents_ua is missing")
    from . import topology as topologies
    candidate = topologies.TOPOLOGIES.get(block.get("topology"))
    if candidate is None:
        raise SizeError(f"{where}: topology {block.get('topology')!r} is not one of "
                        f"{', '.join(topologies.TOPOLOGIES)}; run 'llascasizer size' again")
    for _, _, variable in candidate.grounded:
        caps = block.get("caps_pf")
        if not isinstance(caps, dict):
            raise SizeError(f"{where}: caps_pf is missing")
        if not 0 <= _number(caps, variable, f"{where}.caps_pf") <= 100:
            raise SizeError(f"{where}.caps_pf: {variable} = {caps[variable]} is outside 0 to 100 pF")
    branches = ("ref",) + candidate.currents
    for branch in branches:
        if not _number(currents, branch, f"{where}.currents_ua") > 0:
            raise SizeError(f"{where}.currents_ua: {branch} is not positive")
    devices = block.get("devices")
    if not isinstance(devices, dict) or not devices:
        raise SizeError(f"{where}: no devices")
    for device, entry in devices.items():
        if not isinstance(entry, dict):
            raise SizeError(f"{where}.{device}: not a table")
        for key, kind in BLOCK_DEVICE_FIELDS.items():
            if kind is str:
                if not isinstance(entry.get(key), str) or not entry[key]:
                    raise SizeError(f"{where}.{device}: '{key}' is missing or not a name")
            else:
                _number(entry, key, f"{where}.{device}", kind)
        if entry["kind"] not in ("nmos", "pmos"):
            raise SizeError(f"{where}.{device}: kind {entry['kind']!r} is not nmos or pmos")
        if entry["fingers"] < 1 or entry["l_um"] < L_MIN_UM or entry["w_um"] / entry["fingers"] < W_FINGER_MIN_UM - 1e-9:
            raise SizeError(f"{where}.{device}: {entry['fingers']} x {entry['w_um']} um / {entry['l_um']} um "
                            f"is below the drawn limits")
        _on_grid(round(entry["w_um"] / entry["fingers"], 6), "w_um per finger", f"{where}.{device}")
    return block
