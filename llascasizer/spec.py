# ------------------------------------------------------------------------------
# spec.py: specification file of a variant and the locked limits
# ------------------------------------------------------------------------------
import dataclasses
import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import ToolError


class SpecError(ToolError):
    pass


# field: (kind, least, greatest, unit); bounds are physical, not design targets
FIELDS = {
    "cells":                 (int,   1,     64,    ""),
    "cs.value_pf":           (float, 0.05,  10.0,  "pF"),
    "cs.unit_um":            (float, 1.14,  75.0,  "um"),
    "levels.vin_low_v":      (float, 0.0,   1.2,   "V"),
    "levels.vret_v":         (float, 0.0,   1.2,   "V"),
    "levels.vcmr_v":         (float, 0.0,   1.2,   "V"),
    "timing.blank_ns":       (float, 0.1,   25.0,  "ns"),
    "timing.gate_edge_ps":   (float, 1.0,   5000.0, "ps"),
    "track.tau_ns":          (float, 0.01,  25.0,  "ns"),
    "track.rout_ohm":        (float, 0.0,   1e5,   "ohm"),
    "track.s2_share":        (float, 0.01,  0.99,  ""),
    "track.margin":          (float, 0.0,   0.9,   ""),
    "read.cp_pf":            (float, 0.0,   10.0,  "pF"),
    "read.switch_tau_ns":    (float, 0.01,  100.0, "ns"),
    "read.s4_share":         (float, 0.01,  0.99,  ""),
    "switches.l_um":         (float, 0.13,  2.0,   "um"),
    "switches.max_finger_um": (float, 0.3,  10.0,  "um"),
    "switches.max_fingers":  (int,   1,     32,    ""),
    "switches.step_um":      (float, 0.005, 1.0,   "um"),
    "switches.level_step_mv": (float, 0.1,  50.0,  "mV"),
}

# write amplifier: targets and budgets only
FIELDS.update({
    "write_amp.supply_ua":     (float, 1.0,  2000.0, "uA"),
    "write_amp.max_fingers":   (int,   1,    1000,   ""),
    "write_amp.max_finger_um": (float, 0.3,  10.0,   "um"),
    "write_amp.pm_deg":        (float, 0.0,  90.0,   "deg"),
    "write_amp.settle_margin": (float, 1.0,  20.0,   ""),
})

# The sizer searches every current, capacitance, gm/ID and L of the write
# amplifier and the return-bus follower. A leftover field of that kind is
# refused by name, not as unknown.
SEARCHED = {"_ua": "a current", "_pf": "a capacitance", "gm_id": "a gm/ID", "l_um": "an L"}

# return-bus follower: targets and budgets only
FIELDS.update({
    "ret_buf.supply_ua":     (float, 1.0,  2000.0, "uA"),
    "ret_buf.max_fingers":   (int,   1,    1000,   ""),
    "ret_buf.max_finger_um": (float, 0.3,  10.0,   "um"),
    "ret_buf.pm_deg":        (float, 0.0,  90.0,   "deg"),
    "ret_buf.vret_mv":       (float, 0.01, 100.0,  "mV"),
    "ret_buf.settle_share":  (float, 0.01, 1.0,    ""),
})

# Wiring of the write and return buses along the row. The sizer's model adds
# the capacitance to each bus and the resistance in series with the far cell,
# and the benches carry both as an RC ladder. ngspice refuses a resistor of
# 0 ohm, and a bus of metal has some resistance.
FIELDS.update({
    "buses.write_pf":   (float, 0.0,  10.0,   "pF"),
    "buses.write_ohm":  (float, 0.01, 1e4,    "ohm"),
    "buses.return_pf":  (float, 0.0,  10.0,   "pF"),
    "buses.return_ohm": (float, 0.01, 1e4,    "ohm"),
})

# fields of earlier specification files, refused with where they went
MOVED = {"write_amp.wiring_pf": "buses.write_pf", "ret_buf.wiring_pf": "buses.return_pf"}
TEXT_FIELDS = ("variant", "limits")

# a variant's name goes into folders, make targets and the keys of open items
VARIANT_NAME = re.compile(r"[A-Za-z0-9][A-Za-z0-9_-]*")
GRID_UM = 0.005
ON_GRID = ("cs.unit_um", "switches.l_um", "switches.max_finger_um", "switches.step_um",
           "write_amp.max_finger_um", "ret_buf.max_finger_um")

# corner parameters of the limits file that the sizer reads
LIMIT_PARAMS = ("range_v", "period_ns", "track_ns", "read_ns", "read_load_pf")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp_c: float
    vdd: float
    cap: str


@dataclass(frozen=True)
class Spec:
    path: Path
    variant: str
    limits_path: Path
    values: dict
    corners: tuple
    params: dict

    def __getitem__(self, field):
        return self.values[field]

    def block(self, name):
        """Fields of write_amp or ret_buf, without the block's prefix."""
        prefix = f"{name}."
        return {field[len(prefix):]: value for field, value in self.values.items() if field.startswith(prefix)}

    @property
    def vdd(self):
        return self.corners[0].vdd

    @property
    def vin_range(self):
        low = self.values["levels.vin_low_v"]
        return low, low + self.params["range_v"]

    @property
    def ramp_levels(self):
        """Levels of the inl ramp, one a cell."""
        low, high = self.vin_range
        return tuple(low + (high - low) * index / (self.values["cells"] - 1)
                     for index in range(self.values["cells"]))

    def limit(self, row):
        """Bound of a [[spec]] row of the limits file."""
        data = _read_toml(self.limits_path, "limits file")
        for entry in data.get("spec", []):
            if entry.get("name") != row:
                continue
            bounds = [entry[key] for key in ("max", "min") if key in entry]
            if len(bounds) != 1:
                raise SpecError(f"{self.limits_path}: row {row} has no single bound")
            return _number(self.limits_path, f"{row}.bound", bounds[0], float, -math.inf, math.inf, "")
        raise SpecError(f"{self.limits_path}: no [[spec]] row {row}")

    def with_floor(self, vin_low):
        """The same specification with the input range moved to start at vin_low.

        VCMR moves with it, VRET + 0.20 V - vin_low, so the read output still
        starts 0.20 V above ground.
        """
        values = dict(self.values)
        values["levels.vcmr_v"] = values["levels.vret_v"] + (values["levels.vcmr_v"] - values["levels.vret_v"]) \
            + values["levels.vin_low_v"] - vin_low
        values["levels.vin_low_v"] = _number(self.path, "levels.vin_low_v", vin_low, float, *FIELDS["levels.vin_low_v"][1:])
        moved = dataclasses.replace(self, values=values)
        if moved.vin_range[1] > moved.vdd or moved.vout_range[1] > moved.vdd:
            raise SpecError(f"{self.path}: a range from {vin_low:g} V puts a level above VDD")
        return moved

    @property
    def vout_range(self):
        shift = self.values["levels.vcmr_v"] - self.values["levels.vret_v"]
        low, high = self.vin_range
        return low + shift, high + shift


def _read_toml(path, what):
    path = Path(path)
    if not path.is_file():
        raise SpecError(f"{what} {path} is missing")
    try:
        return tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{path}: {error}") from None


def _number(path, field, value, kind, least, greatest, unit):
    if kind is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise SpecError(f"{path}: field '{field}' = {value!r} is not a whole number")
    elif isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SpecError(f"{path}: field '{field}' = {value!r} is not a number")
    if not least <= value <= greatest:
        raise SpecError(f"{path}: field '{field}' = {value:g} {unit} is outside "
                        f"{least:g} to {greatest:g} {unit}".replace("  ", " "))
    if field in ON_GRID and abs(value / GRID_UM - round(value / GRID_UM)) > 1e-6:
        raise SpecError(f"{path}: field '{field}' = {value:g} um is off the {GRID_UM} um grid")
    return kind(value)


def _flatten(data, prefix=""):
    flat = {}
    for key, value in data.items():
        name = f"{prefix}{key}"
        if isinstance(value, dict):
            flat.update(_flatten(value, f"{name}."))
        else:
            flat[name] = value
    return flat


def limits(path):
    """Corners and bench parameters of the locked limits file."""
    data = _read_toml(path, "limits file")
    corners = []
    params = None
    for entry in data.get("corner", []):
        try:
            corner = Corner(str(entry["name"]), str(entry["process"]), float(entry["temp"]),
                            float(entry["vdd"]), str(entry.get("cap", "typ")))
            these = {key: float(entry["params"][key]) for key in LIMIT_PARAMS}
        except (KeyError, TypeError, ValueError) as error:
            raise SpecError(f"{path}: a corner lacks or garbles {error}") from None
        if params is not None and these != params:
            raise SpecError(f"{path}: corner {corner.name} has other bench parameters than the first")
        params = these
        corners.append(corner)
    if not corners:
        raise SpecError(f"{path}: no corner is defined")
    if len({corner.vdd for corner in corners}) != 1:
        raise SpecError(f"{path}: the corners do not share one supply")
    return tuple(corners), params


def variants(folder="specs"):
    """Names of the variants: the stems of the specification files in folder,
    its subfolders such as hand/ left out."""
    return sorted(path.stem for path in Path(folder).glob("*.toml") if path.is_file())


def required_variants(folder, error):
    """The variants of folder, the default list of a check; none raises error."""
    found = variants(folder)
    if not found:
        raise error(f"{folder} holds no specification file")
    return found


def load(path, root=None):
    """Validated specification of one variant, with the corners of its limits file."""
    path = Path(path)
    data = _read_toml(path, "specification file")
    flat = _flatten(data)
    unknown = sorted(set(flat) - set(FIELDS) - set(TEXT_FIELDS))
    for field in unknown:
        if field in MOVED:
            raise SpecError(f"{path}: field '{field}' is now '{MOVED[field]}', with the bus's "
                            f"resistance beside it")
        what = next((what for ending, what in SEARCHED.items() if field.endswith(ending)), None)
        if field.startswith(("write_amp.", "ret_buf.")) and what:
            raise SpecError(f"{path}: field '{field}' names {what} of a device role, which the sizer "
                            f"searches; remove it")
    if unknown:
        raise SpecError(f"{path}: unknown field '{unknown[0]}'")
    for field in TEXT_FIELDS:
        if field not in flat:
            raise SpecError(f"{path}: field '{field}' is missing")
        if not isinstance(flat[field], str) or not flat[field]:
            raise SpecError(f"{path}: field '{field}' = {flat[field]!r} is not a name")
    if not VARIANT_NAME.fullmatch(flat["variant"]):
        raise SpecError(f"{path}: field 'variant' = {flat['variant']!r} is not a name of letters, digits, "
                        f"'_' and '-'")
    if flat["variant"] != path.stem:
        raise SpecError(f"{path}: field 'variant' = {flat['variant']!r} differs from the file's name "
                        f"{path.stem!r}; a variant is named by its specification file")
    values = {}
    for field, (kind, least, greatest, unit) in FIELDS.items():
        if field not in flat:
            raise SpecError(f"{path}: field '{field}' is missing")
        values[field] = _number(path, field, flat[field], kind, least, greatest, unit)

    limits_path = Path(root or Path.cwd()) / flat["limits"]
    corners, params = limits(limits_path)
    spec = Spec(path, flat["variant"], limits_path, values, corners, params)

    # levels against the supply and the bench timing
    vdd = spec.vdd
    for field, (low, high) in (("levels.vin_low_v", spec.vin_range), ("levels.vcmr_v", spec.vout_range)):
        if high > vdd + 1e-9:
            raise SpecError(f"{path}: field '{field}' puts a level at {high:.3f} V, above VDD = {vdd:g} V")
    if abs(values["timing.blank_ns"] + params["track_ns"] - params["period_ns"]) > 1e-9:
        raise SpecError(f"{path}: field 'timing.blank_ns' = {values['timing.blank_ns']:g} ns and the "
                        f"{params['track_ns']:g} ns track do not fill the {params['period_ns']:g} ns period")
    if values["track.tau_ns"] >= params["track_ns"]:
        raise SpecError(f"{path}: field 'track.tau_ns' is not shorter than the track")
    if values["switches.max_finger_um"] < 0.3 or values["switches.step_um"] > values["switches.max_finger_um"]:
        raise SpecError(f"{path}: field 'switches.step_um' is wider than the widest finger")
    return spec
