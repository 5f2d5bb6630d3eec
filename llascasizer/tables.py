# ------------------------------------------------------------------------------
# tables.py: gm/ID tables of the lv devices and their lookups
# ------------------------------------------------------------------------------
import hashlib
import math
import numbers
import os
import re
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ToolError, decks
from . import kit as kitmod

FORMAT = 3
KINDS = ("nmos", "pmos")


@dataclass(frozen=True)
class Corner:
    """One table: its name, the process section of cornerMOSlv and a temperature."""
    name: str
    process: str
    temp_c: float


# Each process at its sign-off temperature, 27 C for the skewed ones, and
# ss once more at the cold end for the VDS - VDSsat margin of the write path.
CORNERS = {corner.name: corner for corner in (
    Corner("tt",      "tt",  27.0),
    Corner("ss",      "ss",  85.0),
    Corner("ff",      "ff", -20.0),
    Corner("sf",      "sf",  27.0),
    Corner("fs",      "fs",  27.0),
    Corner("ss_cold", "ss", -20.0),
)}


def _steps(start, stop, step):
    count = int(round((stop - start) / step))
    return tuple(round(start + index * step, 6) for index in range(count + 1))


# grid axes, in the order of the stored arrays
AXES = ("l_um", "wf_um", "vsb", "vds", "vgs")

# VDS is swept in two parts, finely below 50 mV, because gds of a device
# near threshold falls about sevenfold over the first two thermal voltages.
VDS_SWEEPS = ((0.0, 0.0375, 0.0125), (0.05, 1.2, 0.05))
GRID = {
    "l_um":  (0.13, 0.15, 0.18, 0.22, 0.26, 0.38, 0.55, 0.8, 1.2, 2.0),
    "wf_um": (0.3, 0.5, 0.8, 1.3, 2.2, 3.6, 6.0, 10.0),
    "vsb":   _steps(0.0, 1.2, 0.2),
    "vds":   sum((_steps(*sweep) for sweep in VDS_SWEEPS), ()),
    "vgs":   _steps(0.0, 1.2, 0.025),
}

# stored quantities, per um of gate width except the voltages
QUANTITIES = {
    "id":  "drain current, A/um",
    "gm":  "transconductance, S/um",
    "gds": "output conductance, S/um",
    "gmb": "body transconductance, S/um",
    "cgg": "gate capacitance with both overlaps, F/um",
    "cgd": "gate-drain capacitance with the drain overlap, F/um",
    "cgb": "gate-bulk capacitance, F/um",
    "cdd": "drain capacitance with overlap and junction, F/um",
    "cdg": "drain charge against the gate, -dQd/dVg, with the drain overlap, F/um",
    "qch": "channel charge into drain and source as the gate rises from 0 V, C/um",
    "sid": "thermal drain noise current density, A^2/Hz/um",
    "sfl": "flicker drain noise current density at 1 Hz, A^2/Hz/um",
    "vdss": "drain saturation voltage, V",
}
VOLTAGES = ("vdss",)

# Overlap and drain junction, per width, of one finger and of two fingers
# at the shortest L. PSP gives a multi-finger device less overlap per width
# than a single finger, and the kit's drain area follows the finger count,
# while neither depends on L.
FINGER_QUANTITIES = {
    "ovg1": "gate overlap of one finger, F/um",
    "ovg2": "gate overlap of two fingers, F/um",
    "ovd1": "drain overlap of one finger, F/um",
    "ovd2": "drain overlap of two fingers, F/um",
    "jd1":  "drain junction of one finger, F/um",
    "jd2":  "drain junction of two fingers, F/um",
    "qov1": "overlap charge of one finger as the gate rises from 0 V, C/um",
    "qov2": "overlap charge of two fingers as the gate rises from 0 V, C/um",
}
FINGER_AXES = ("wf_um", "vsb", "vds", "vgs")

# operating-point values read from the PSP instance of each device
SAVED = ("ids", "gm", "gds", "gmb", "cgg", "cgb", "cgd", "cdd", "cdg", "csg",
         "cgsol", "cgdol", "cjd", "sid", "sfl", "vdss")
PAIR_SAVED = ("cgsol", "cgdol", "cjd")

MODEL_FILES = ("libs.tech/ngspice/models/cornerMOSlv.lib",
               "libs.tech/ngspice/models/sg13g2_moslv_mod.lib",
               "libs.tech/ngspice/models/sg13g2_moslv_parm.lib",
               "libs.tech/ngspice/osdi/psp103.osdi")


class TableError(ToolError):
    pass


# ------------------------------------------------------------------------------
# the sweep deck
# ------------------------------------------------------------------------------
def instance(kind, index):
    return f"x{kind[0]}{index}"


def devices():
    """(kind, instance, l_um, wf_um) of every swept device, one finger each."""
    found = []
    for kind in KINDS:
        index = 0
        for l_um in GRID["l_um"]:
            for wf_um in GRID["wf_um"]:
                found.append((kind, instance(kind, index), l_um, wf_um))
                index += 1
    return found


def pair_devices():
    """(kind, instance, wf_um) of the two-finger devices at the shortest L."""
    return [(kind, f"x{kind[0]}f{index}", wf_um)
            for kind in KINDS for index, wf_um in enumerate(GRID["wf_um"])]


def probe(kind, name, value):
    return f"@n.{name}.n{kitmod.DEVICES[kind]}[{value}]"


def corner_of(name):
    if name not in CORNERS:
        raise TableError(f"no table corner '{name}': the corners are {', '.join(CORNERS)}")
    return CORNERS[name]


def deck(corner, kit):
    """ngspice deck that sweeps every device of the grid at one corner."""
    chosen = corner_of(corner)
    vgs = GRID["vgs"]
    lines = [
        f"gm/ID tables, {corner}",
        kit.model_lines(chosen.process)[0],
        f".temp {chosen.temp_c:g}",
        "",
        "* nmos terminals; the pmos ones mirror them below ground",
        "vgn gn 0 0",
        "vdn dn 0 0",
        "vbn bn 0 0",
        "egp gp 0 gn 0 -1",
        "edp dp 0 dn 0 -1",
        "vbp bp 0 0",
        "",
    ]
    for kind, name, l_um, wf_um in devices():
        node = kind[0]
        lines.append(f"{name} d{node} g{node} 0 b{node} {kitmod.DEVICES[kind]} "
                     f"w={wf_um:g}u l={l_um:g}u ng=1")
    for kind, name, wf_um in pair_devices():
        node = kind[0]
        lines.append(f"{name} d{node} g{node} 0 b{node} {kitmod.DEVICES[kind]} "
                     f"w={2 * wf_um:g}u l={GRID['l_um'][0]:g}u ng=2")

    probes = [probe(kind, name, value) for kind, name, _, _ in devices() for value in SAVED]
    probes += [probe(kind, name, value) for kind, name, _ in pair_devices() for value in PAIR_SAVED]
    lines += ["", ".control", "set num_threads=1", "set filetype=binary"]
    lines += ["save " + " ".join(probes[start:start + 16]) for start in range(0, len(probes), 16)]
    for index, vsb in enumerate(GRID["vsb"]):
        lines += [f"alter vbn dc = {-vsb:g}", f"alter vbp dc = {vsb:g}"]
        for part, (first, last, step) in enumerate(VDS_SWEEPS):
            lines += [
                f"dc vgn {vgs[0]:g} {vgs[-1]:g} {vgs[1] - vgs[0]:g} vdn {first:g} {last:g} {step:g}",
                f"write vsb{index}_{part}.raw",
                "destroy all",
            ]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# raw files
# ------------------------------------------------------------------------------
def read_raw(path):
    """Vectors of a binary ngspice raw file with real values."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"raw file {path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise TableError(f"{path} is not a binary raw file")
    header = data[:marker].decode(errors="replace")
    count = re.search(r"No\. Variables:\s*(\d+)", header)
    points = re.search(r"No\. Points:\s*(\d+)", header)
    if not count or not points or "Flags: real" not in header:
        raise TableError(f"{path} has no real vectors in its header")
    count, points = int(count.group(1)), int(points.group(1))
    if count < 1 or points < 1:
        raise TableError(f"{path} holds {count} vectors of {points} points")
    listing = re.split(r"^Variables:\s*$", header, maxsplit=1, flags=re.M)
    if len(listing) != 2:
        raise TableError(f"{path} has no list of variables")
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+\s*$", listing[1], re.M)
    if len(names) != count:
        raise TableError(f"{path} names {len(names)} vectors, its header says {count}")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise TableError(f"{path} holds {len(body)} bytes of data, not {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count)
    return {re.sub(r"^[iv]\((.*)\)$", r"\1", name): values[:, column]
            for column, name in enumerate(names)}


def _joined(parts):
    """Vectors of consecutive sweeps, end to end."""
    names = set(parts[0])
    if any(set(part) != names for part in parts[1:]):
        raise TableError("the raw files of one VSB save different vectors")
    return {name: np.concatenate([part[name] for part in parts]) for name in names}


def _reader(vectors, kind, name, vgs_count, vds_count):
    """Magnitudes of one device's saved values, shaped [vds, vgs]."""
    def get(value):
        key = probe(kind, name, value)
        if key not in vectors:
            raise TableError(f"the raw file lacks {key}")
        return np.abs(vectors[key]).reshape(vds_count, vgs_count)
    return get


def _rising(capacitance):
    """Charge as the gate rises from the first VGS point, by the trapezoid rule."""
    step = GRID["vgs"][1] - GRID["vgs"][0]
    charge = np.cumsum((capacitance[:, 1:] + capacitance[:, :-1]) * step / 2, axis=1)
    return np.concatenate([np.zeros((charge.shape[0], 1)), charge], axis=1)


def _quantities(get):
    return {
        "id": get("ids"),
        "gm": get("gm"),
        "gds": get("gds"),
        "gmb": get("gmb"),
        "cgg": get("cgg") + get("cgsol") + get("cgdol"),
        "cgd": get("cgd") + get("cgdol"),
        "cgb": get("cgb"),
        "cdd": get("cdd") + get("cgdol") + get("cjd"),
        "cdg": get("cdg") + get("cgdol"),
        "qch": _rising(get("cdg") + get("csg")),
        "sid": get("sid"),
        "sfl": get("sfl"),
        "vdss": get("vdss"),
    }


def _overlaps(get):
    gate = get("cgsol") + get("cgdol")
    return {"ovg": gate, "ovd": get("cgdol"), "jd": get("cjd"), "qov": _rising(gate)}


# ------------------------------------------------------------------------------
# building a table
# ------------------------------------------------------------------------------
def kit_version(kit):
    """The kit's changelog heading and digests of the MOS model files."""
    changelog = kit.root / "CHANGELOG.md"
    heading = "unknown"
    if changelog.is_file():
        found = re.search(r"^## (.+)$", changelog.read_text(errors="replace"), re.M)
        heading = found.group(1).strip() if found else heading
    digests = []
    for relative in MODEL_FILES:
        path = kit.root / relative
        if not path.is_file():
            raise TableError(f"kit '{kit.name}' lacks {path}")
        digests.append(f"{Path(relative).name}:{hashlib.sha256(path.read_bytes()).hexdigest()[:16]}")
    return f"{kit.name} {heading}; " + " ".join(digests)


def collect(run):
    """Stored arrays of every device from the raw files of one run folder."""
    run = Path(run)
    shape = tuple(len(GRID[axis]) for axis in AXES)
    arrays = {(kind, quantity): np.zeros(shape) for kind in KINDS for quantity in QUANTITIES}
    arrays.update({(kind, quantity): np.zeros(shape[1:]) for kind in KINDS for quantity in FINGER_QUANTITIES})
    vgs, vds = np.array(GRID["vgs"]), np.array(GRID["vds"])
    for index_vsb in range(len(GRID["vsb"])):
        vectors = _joined([read_raw(run / f"vsb{index_vsb}_{part}.raw") for part in range(len(VDS_SWEEPS))])
        sweep = vectors.get("v-sweep")
        if sweep is None or sweep.size != vgs.size * vds.size \
                or not np.allclose(sweep, np.tile(vgs, vds.size), atol=1e-9):
            raise TableError(f"{run}: the sweep of vsb{index_vsb} is not the grid's")
        for kind, name, l_um, wf_um in devices():
            index_l = GRID["l_um"].index(l_um)
            index_w = GRID["wf_um"].index(wf_um)
            get = _reader(vectors, kind, name, vgs.size, vds.size)
            for quantity, values in _quantities(get).items():
                width = 1.0 if quantity in VOLTAGES else wf_um
                arrays[(kind, quantity)][index_l, index_w, index_vsb] = values / width
            if index_l == 0:
                for quantity, values in _overlaps(get).items():
                    arrays[(kind, f"{quantity}1")][index_w, index_vsb] = values / wf_um
        for kind, name, wf_um in pair_devices():
            index_w = GRID["wf_um"].index(wf_um)
            get = _reader(vectors, kind, name, vgs.size, vds.size)
            for quantity, values in _overlaps(get).items():
                arrays[(kind, f"{quantity}2")][index_w, index_vsb] = values / (2 * wf_um)
    return arrays


def save(path, corner, process, temp_c, kit_text, grid, arrays, seconds=0.0):
    """Write one table file: its grid, corner, process, temperature, kit and arrays."""
    content = {
        "format": np.array(FORMAT),
        "corner": np.array(corner),
        "process": np.array(process),
        "temp_c": np.array(temp_c),
        "kit": np.array(kit_text),
        "seconds": np.array(seconds),
    }
    content.update({f"axis_{axis}": np.asarray(grid[axis], dtype=float) for axis in AXES})
    content.update({f"{kind}_{quantity}": np.asarray(values, dtype=np.float32)
                    for (kind, quantity), values in arrays.items()})

    # written beside and renamed, so a reader never sees half a table
    path = Path(path)
    partial = path.with_name(path.name + ".part")
    with open(partial, "wb") as stream:
        np.savez(stream, **content)
    os.replace(partial, path)
    return path


def build(corner, folder, kit=None, timeout_s=1800):
    """Run the sweep of one corner and write build/tables/CORNER.npz."""
    kit = kit or kitmod.load()
    chosen = corner_of(corner)
    text = deck(corner, kit)
    folder = Path(folder)
    run = folder / f"run_{corner}"
    run.mkdir(parents=True, exist_ok=True)
    for stale in run.glob("*.raw"):
        stale.unlink()
    (run / "tables.sp").write_text(text)
    kit.place_spiceinit(run)

    start = time.monotonic()
    try:
        status, text = decks.ngspice("tables.sp", run, kit.environment(), timeout_s)
    except decks.DeckError as error:
        raise TableError(f"{corner}: {error}") from None
    seconds = time.monotonic() - start
    problems = decks.trouble(text)
    if status != 0 or problems:
        first = problems[0] if problems else f"exit status {status}"
        raise TableError(f"{corner}: ngspice run failed ({first}); see {run / 'tables.log'}")

    path = save(folder / f"{corner}.npz", corner, chosen.process, chosen.temp_c, kit_version(kit),
                GRID, collect(run), seconds)

    # the raw files are three times the table, so only the deck and log stay
    for raw in run.glob("*.raw"):
        raw.unlink()
    return path, seconds


def build_all(folder, corners=None, jobs=2, kit=None):
    kit = kit or kitmod.load()
    corners = list(corners or CORNERS)
    with ThreadPoolExecutor(max_workers=max(1, jobs)) as pool:
        return list(pool.map(lambda corner: build(corner, folder, kit), corners))


# ------------------------------------------------------------------------------
# lookups
# ------------------------------------------------------------------------------
@dataclass(frozen=True)
class Point:
    """Quantities of one device at one bias, for the whole device."""
    values: dict
    w_um: float

    def __getitem__(self, name):
        return self.values[name]

    def per_um(self, name):
        if name in VOLTAGES:
            raise TableError(f"{name} is a voltage of the whole device, not a value per um")
        return self.values[name] / self.w_um

    def _ratio(self, top, bottom, name):
        if not self.values[bottom] > 0:
            raise TableError(f"{name} is undefined where {bottom} is {self.values[bottom]:g}")
        return self.values[top] / self.values[bottom]

    @property
    def gm_id(self):
        return self._ratio("gm", "id", "gm/ID")

    @property
    def gm_gds(self):
        return self._ratio("gm", "gds", "gm/gds")

    @property
    def ft_hz(self):
        return self._ratio("gm", "cgg", "fT") / (2 * math.pi)


def _weights(axis, value, first_allowed=0):
    """First index and cubic Lagrange weights of the four nearest grid points."""
    right = int(np.searchsorted(axis, value, side="right"))
    first = min(max(right - 2, first_allowed), len(axis) - 4)
    nodes = axis[first:first + 4]
    weights = np.ones(4)
    for index in range(4):
        for other in range(4):
            if other != index:
                weights[index] *= (value - nodes[other]) / (nodes[index] - nodes[other])
    return first, weights


def _linear(axis, value):
    """First index and weights of a straight line between the first two grid points."""
    share = (value - axis[0]) / (axis[1] - axis[0])
    return 0, np.array([1 - share, share])


def _interpolate(array, stencil):
    """Interpolation on the stencil, in log space where every value is positive.

    Currents and conductances change by decades in weak inversion and with VSB,
    which a cubic follows well only in log space. A two-point entry is a
    straight line in linear space, taken between two interpolated planes.
    """
    for position, (first, weights) in enumerate(stencil):
        if len(weights) == 2:
            planes = [_interpolate(array, stencil[:position] + [(first + offset, np.ones(1))] + stencil[position + 1:])
                      for offset in range(2)]
            return max(float(np.dot(planes, weights)), 0.0)
    local = array[tuple(slice(first, first + len(weights)) for first, weights in stencil)]
    positive = bool(np.all(local > 0))
    if positive:
        local = np.log(local)
    for _, weights in reversed(stencil):
        local = local @ weights
    return math.exp(float(local)) if positive else max(float(local), 0.0)


class Table:
    def __init__(self, path, corner, process, temp_c, kit, grid, arrays):
        self.path = Path(path)
        self.corner = corner
        self.process = process
        self.temp_c = temp_c
        self.kit = kit
        self.grid = grid
        self.arrays = arrays
        # interpolation runs on log L and log finger width
        self._axes = {axis: np.log(grid[axis]) if axis in ("l_um", "wf_um") else np.asarray(grid[axis])
                      for axis in AXES}

    @classmethod
    def load(cls, path, kit=None, corner=None):
        """A table file, refused unless it matches its corner, the asked corner and kit."""
        path = Path(path)
        if not path.is_file():
            raise TableError(f"table {path} is missing; run 'llascasizer tables'")
        try:
            with np.load(path, allow_pickle=False) as data:
                content = {key: data[key] for key in data.files}
        except Exception as error:
            raise TableError(f"table {path} cannot be read: {error}") from None

        def field(key):
            if key not in content:
                raise TableError(f"table {path} lacks '{key}'")
            return content[key]

        def number(key):
            value = field(key)
            if value.shape != () or value.dtype.kind not in "iuf" or not np.isfinite(value):
                raise TableError(f"table {path}: '{key}' is not a finite number")
            return value.item()

        stored_format = number("format")
        if stored_format != FORMAT:
            raise TableError(f"table {path} is of format {stored_format:g}, not {FORMAT}; "
                             "run 'llascasizer tables' to rebuild it")
        name = str(field("corner"))
        if name not in CORNERS:
            raise TableError(f"table {path} names the corner '{name}', not one of {', '.join(CORNERS)}")
        if corner is not None and name != corner:
            raise TableError(f"table {path} holds corner {name}, not the asked {corner}")
        expected = CORNERS[name]
        process = str(field("process"))
        if process != expected.process:
            raise TableError(f"table {path} is of process {process}, not of the {expected.process} of corner {name}")
        temp_c = number("temp_c")
        if temp_c != expected.temp_c:
            raise TableError(f"table {path} is at {temp_c:g} C, not at the {expected.temp_c:g} C of corner {name}")
        grid = {}
        for axis in AXES:
            # a cubic needs four points, and five on VDS, whose first interval is a line
            least = 5 if axis == "vds" else 4
            values = field(f"axis_{axis}")
            if values.ndim != 1 or values.dtype.kind not in "iuf" or values.size < least \
                    or not np.all(np.isfinite(values)) or not np.all(np.diff(values) > 0):
                raise TableError(f"table {path}: axis {axis} is not a rising list of at least {least} finite points")
            grid[axis] = values.astype(float)
        if grid["l_um"][0] <= 0 or grid["wf_um"][0] <= 0 or grid["vds"][0] != 0:
            raise TableError(f"table {path}: L and finger width must be positive and VDS must start at 0")
        shapes = {name: tuple(grid[axis].size for axis in AXES) for name in QUANTITIES}
        shapes.update({name: tuple(grid[axis].size for axis in FINGER_AXES) for name in FINGER_QUANTITIES})
        arrays = {}
        for kind in KINDS:
            for quantity, shape in shapes.items():
                values = field(f"{kind}_{quantity}")
                if values.dtype.kind not in "iuf":
                    raise TableError(f"table {path}: {kind}_{quantity} is not numeric")
                if values.shape != shape:
                    raise TableError(f"table {path}: {kind}_{quantity} has shape {values.shape}, not {shape}")
                if not np.all(np.isfinite(values)) or np.any(values < 0):
                    raise TableError(f"table {path}: {kind}_{quantity} holds a value that is not a finite magnitude")
                arrays[(kind, quantity)] = values.astype(float)
        table = cls(path, name, process, temp_c, str(field("kit")), grid, arrays)
        if kit is not None and table.kit != kit_version(kit):
            raise TableError(f"table {path} was made with another kit ({table.kit}); run 'llascasizer tables'")
        return table

    def _stencil(self, kind, request):
        stencil = {}
        for axis in AXES:
            value = float(request[axis])
            low, high = self.grid[axis][0], self.grid[axis][-1]
            if not math.isfinite(value) or value < low - 1e-9 or value > high + 1e-9:
                raise TableError(f"{kind} {axis} = {value:g} is outside the table "
                                 f"({low:g} to {high:g}) of {self.path.name}")
            value = min(max(value, low), high)
            if axis == "vds":
                # Drain current and gm vanish at VDS = 0, so the first interval is
                # a straight line and no cubic spans the VDS = 0 point.
                if value < self.grid["vds"][1]:
                    stencil[axis] = _linear(self._axes[axis], value)
                else:
                    stencil[axis] = _weights(self._axes[axis], value, first_allowed=1)
                continue
            stencil[axis] = _weights(self._axes[axis], math.log(value) if axis in ("l_um", "wf_um") else value)
        return stencil

    def lookup(self, kind, w_um, l_um, vgs, vds, vsb=0.0, fingers=1, quantities=None):
        """Quantities of a device of total width w_um in whole fingers.

        Voltages are magnitudes with the source as reference, for both kinds.
        A list of quantities limits the work to those. The voltage quantities
        (vdss) are those of the device and do not scale with width.
        """
        if kind not in KINDS:
            raise TableError(f"device kind '{kind}' is not one of {', '.join(KINDS)}")
        if isinstance(fingers, bool) or not isinstance(fingers, numbers.Integral) or fingers < 1:
            raise TableError(f"finger count {fingers!r} is not a whole number of at least 1")
        fingers = int(fingers)
        request = {"l_um": l_um, "wf_um": w_um / fingers, "vsb": vsb, "vds": vds, "vgs": vgs}
        stencil = self._stencil(kind, request)
        full = [stencil[axis] for axis in AXES]
        wanted = QUANTITIES if quantities is None else quantities
        unknown = [name for name in wanted if name not in QUANTITIES and name != "qov"]
        if unknown:
            raise TableError(f"no quantity {', '.join(unknown)} in the tables")
        per_um = {quantity: _interpolate(self.arrays[(kind, quantity)], full)
                  for quantity in QUANTITIES if quantity in wanted and quantity not in VOLTAGES}
        voltages = {quantity: _interpolate(self.arrays[(kind, quantity)], full)
                    for quantity in VOLTAGES if quantity in wanted}
        if not set(wanted) & {"cgg", "cgd", "cdd", "cdg", "qov"}:
            return Point({**{quantity: value * w_um for quantity, value in per_um.items()}, **voltages}, w_um)

        # overlap and junction of the finger count in place of one finger's
        finger = [stencil[axis] for axis in FINGER_AXES]
        side = {quantity: _interpolate(self.arrays[(kind, quantity)], finger) for quantity in FINGER_QUANTITIES}
        share = 2 / fingers - 1
        gate = side["ovg2"] + (side["ovg1"] - side["ovg2"]) * share
        drain = side["ovd2"] + (side["ovd1"] - side["ovd2"]) * share
        per_um["qov"] = side["qov2"] + (side["qov1"] - side["qov2"]) * share
        junction = side["jd2"] if fingers % 2 == 0 else (side["jd1"] + (fingers - 1) * side["jd2"]) / fingers
        if "cgg" in per_um:
            per_um["cgg"] += gate - side["ovg1"]
        if "cgd" in per_um:
            per_um["cgd"] += drain - side["ovd1"]
        if "cdg" in per_um:
            per_um["cdg"] += drain - side["ovd1"]
        if "cdd" in per_um:
            per_um["cdd"] += drain - side["ovd1"] + junction - side["jd1"]
        return Point({**{quantity: value * w_um for quantity, value in per_um.items()}, **voltages}, w_um)


def table_path(corner, folder="build/tables"):
    return Path(folder) / f"{corner}.npz"


def load(corner, folder="build/tables", kit=None):
    return Table.load(table_path(corner, folder), kit, corner)


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="llascasizer tables")
    parser.add_argument("--corner", action="append", choices=list(CORNERS),
                        help="one corner (repeatable); default: all six")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("LLASCASIZER_JOBS", "2")))
    args = parser.parse_args(argv)
    start = time.monotonic()
    for path, seconds in build_all(args.out, args.corner, args.jobs):
        print(f"wrote {path} ({path.stat().st_size / 1e6:.1f} MB, ngspice {seconds:.1f} s)")
    print(f"tables: {time.monotonic() - start:.1f} s wall with {args.jobs} jobs")
    return 0
