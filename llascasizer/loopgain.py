# ------------------------------------------------------------------------------
# loopgain.py: phase margin of a loop-gain run
# ------------------------------------------------------------------------------
import math
import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import ToolError

MIN_POINTS = 10
START_PHASE_DEG = 45.0

# wrdata of one complex vector after .ac: frequency, real and imaginary part
COLUMNS = 3
NAME = re.compile(r"^[A-Za-z]\w*(?:\.\w+)*$")


class LoopGainError(ToolError):
    pass


class Margin(NamedTuple):
    ugf_hz: float
    pm_deg: float
    dc_db: float


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------
def read(path):
    """Frequencies and complex return ratio of an ngspice wrdata file."""
    path = Path(path)
    if not path.is_file():
        raise LoopGainError(f"{path}: loop-gain file is missing")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise LoopGainError(f"{path}: loop-gain file is empty")

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != COLUMNS:
            raise LoopGainError(f"{path}: line {number} has {len(fields)} fields, not the {COLUMNS} "
                                f"of one complex vector ({line.strip()[:60]!r})")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise LoopGainError(f"{path}: line {number} holds a field that is not a number "
                                f"({line.strip()[:60]!r})") from None
        if not all(math.isfinite(value) for value in values):
            raise LoopGainError(f"{path}: line {number} holds nan or inf ({line.strip()[:60]!r})")
        rows.append(values)

    data = np.array(rows)
    frequency, t = data[:, 0], data[:, 1] + 1j * data[:, 2]
    _check(frequency, t, path)
    return frequency, t


def _check(frequency, t, source):
    if frequency.shape != t.shape or frequency.ndim != 1:
        raise LoopGainError(f"{source}: frequency and loop gain differ in shape")
    if len(frequency) < MIN_POINTS:
        raise LoopGainError(f"{source}: {len(frequency)} points, fewer than {MIN_POINTS}")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(t))):
        raise LoopGainError(f"{source}: nan or inf in the data")
    if frequency[0] <= 0:
        raise LoopGainError(f"{source}: lowest frequency {frequency[0]:g} Hz is not positive")
    falls = np.flatnonzero(np.diff(frequency) <= 0)
    if falls.size:
        where = falls[0]
        raise LoopGainError(f"{source}: frequencies do not rise strictly "
                            f"({frequency[where]:g} Hz then {frequency[where + 1]:g} Hz)")
    if np.any(t == 0):
        raise LoopGainError(f"{source}: loop gain is exactly zero at {frequency[t == 0][0]:g} Hz")


# ------------------------------------------------------------------------------
# margin
# ------------------------------------------------------------------------------
def margin(frequency, t, source="loop gain"):
    """Crossover in Hz, least phase margin in degrees and loop gain at the lowest frequency in dB."""
    frequency = np.asarray(frequency, dtype=float)
    t = np.asarray(t, dtype=complex)
    _check(frequency, t, source)

    decade = np.log10(frequency)
    gain_db = 20 * np.log10(np.abs(t))
    phase_deg = np.degrees(np.unwrap(np.angle(t)))

    if gain_db[0] <= 0:
        raise LoopGainError(f"{source}: |T| is {gain_db[0]:.3g} dB at the lowest frequency "
                            f"{frequency[0]:g} Hz, so there is no crossover from above in the band")
    if gain_db[-1] >= 0:
        raise LoopGainError(f"{source}: |T| is {gain_db[-1]:.3g} dB at the highest frequency "
                            f"{frequency[-1]:g} Hz, so the crossover lies above the band")
    if abs(phase_deg[0]) > START_PHASE_DEG:
        raise LoopGainError(f"{source}: phase of T is {phase_deg[0]:.1f} deg at the lowest frequency, more "
                            f"than {START_PHASE_DEG:g} deg from 0, so the loop is of the wrong sense")

    # every downward crossing of 0 dB
    above = gain_db > 0
    found = []
    for index in np.flatnonzero(above[:-1] & ~above[1:]):
        share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
        crossing = decade[index] + share * (decade[index + 1] - decade[index])
        phase = phase_deg[index] + share * (phase_deg[index + 1] - phase_deg[index])
        found.append((180.0 + phase, 10 ** crossing))

    pm_deg, ugf_hz = min(found)
    return Margin(float(ugf_hz), float(pm_deg), float(gain_db[0]))


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def figures(name, result):
    """Printed lines of one loop."""
    return [f"{name}_pm_deg = {result.pm_deg:.6g}",
            f"{name}_ugf_mhz = {result.ugf_hz / 1e6:.6g}",
            f"{name}_dc_db = {result.dc_db:.6g}"]


def main(argv):
    import argparse
    parser = argparse.ArgumentParser(prog="llascasizer loopgain")
    parser.add_argument("file", nargs="?", help="wrdata file of T = -v(out)/v(inn)")
    parser.add_argument("--name", help="figure prefix of FILE, e.g. write_amp")
    parser.add_argument("--pair", nargs=2, action="append", default=[], metavar=("FILE", "NAME"),
                        help="one more file and its figure prefix (repeatable)")
    args = parser.parse_args(argv)

    if (args.file is None) != (args.name is None):
        parser.error("FILE and --name go together")
    pairs = ([(args.file, args.name)] if args.file else []) + [tuple(pair) for pair in args.pair]
    if not pairs:
        parser.error("give FILE --name NAME or --pair FILE NAME")
    names = [name for _, name in pairs]
    for name in names:
        if not NAME.match(name):
            raise LoopGainError(f"figure prefix {name!r} is not a name of letters, digits, '_' and '.'")
    if len(set(names)) != len(names):
        raise LoopGainError(f"figure prefixes repeat ({' '.join(names)})")

    # judge every loop before printing, so one failed loop leaves no figure of the others
    lines = []
    for path, name in pairs:
        frequency, t = read(path)
        lines += figures(name, margin(frequency, t, source=path))
    print("\n".join(lines))
    return 0

