# ------------------------------------------------------------------------------
# test_loopgain.py: phase margin reader of loop-gain runs
# ------------------------------------------------------------------------------
import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from llascasizer import ToolError, cli, decks, loopgain

CASES = Path(__file__).parent / "cases" / "loopgain"

# amplifier of follower.sp
A0, FP1, FP2 = 1000.0, 100e3, 150e6
BAND = np.logspace(4, 10, 121)


def two_pole(frequency, a0=A0, fp1=FP1, fp2=FP2):
    return a0 / ((1 + 1j * frequency / fp1) * (1 + 1j * frequency / fp2))


def closed_form(a0=A0, fp1=FP1, fp2=FP2):
    """Crossover in Hz and phase margin in degrees of a two-pole loop."""
    # |T| = 1 is a quadratic in f squared
    a, b, c = 1 / (fp1 * fp2) ** 2, 1 / fp1 ** 2 + 1 / fp2 ** 2, 1 - a0 ** 2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return ugf, 180 - math.degrees(math.atan(ugf / fp1) + math.atan(ugf / fp2))


def wrdata(path, frequency, t):
    """A file as ngspice 45 writes it for one complex vector."""
    lines = ["".join(f"{value: .8e} " for value in row) for row in zip(frequency, t.real, t.imag)]
    path.write_text("\n".join(lines) + "\n")
    return path


def piecewise(gain, phase):
    """Loop gain of piecewise-linear dB and degrees against log frequency."""
    decades = np.arange(4, 10.001, 0.05)
    gain_db = np.interp(decades, *zip(*gain))
    phase_deg = np.interp(decades, *zip(*phase))
    return 10 ** decades, 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))


# ------------------------------------------------------------------------------
# margin
# ------------------------------------------------------------------------------
def test_two_pole_loop_matches_closed_form():
    ugf, pm = closed_form()
    result = loopgain.margin(BAND, two_pole(BAND))
    assert result.pm_deg == pytest.approx(pm, abs=0.2)
    assert result.ugf_hz == pytest.approx(ugf, rel=0.005)
    assert result.dc_db == pytest.approx(20 * math.log10(abs(two_pole(BAND[0]))))


@pytest.mark.parametrize("factor, passes", [(1.02, True), (0.98, False)])
def test_crossover_at_the_top_of_the_band(factor, passes):
    ugf, _ = closed_form()
    frequency = np.logspace(4, math.log10(ugf * factor), 60)
    if passes:
        assert loopgain.margin(frequency, two_pole(frequency)).ugf_hz < ugf * factor
    else:
        with pytest.raises(loopgain.LoopGainError, match="above the band"):
            loopgain.margin(frequency, two_pole(frequency))


@pytest.mark.parametrize("factor, passes", [(0.98, True), (1.02, False)])
def test_crossover_at_the_bottom_of_the_band(factor, passes):
    # lag network from 1.5 to 0.5, whose phase stays within 30 deg of 0
    pole, zero = 1e6, 3e6
    ugf = math.sqrt(1.25 / (1 / pole ** 2 - 2.25 / zero ** 2))
    frequency = np.logspace(math.log10(ugf * factor), 10, 60)
    t = 1.5 * (1 + 1j * frequency / zero) / (1 + 1j * frequency / pole)
    if passes:
        assert loopgain.margin(frequency, t).ugf_hz == pytest.approx(ugf, rel=0.01)
    else:
        with pytest.raises(loopgain.LoopGainError, match="no crossover from above"):
            loopgain.margin(frequency, t)


def test_wrong_sense_loop_fails():
    with pytest.raises(loopgain.LoopGainError, match="wrong sense"):
        loopgain.margin(BAND, -two_pole(BAND))


@pytest.mark.parametrize("start_deg, passes", [(44, True), (-44, True), (46, False), (-46, False)])
def test_phase_at_the_lowest_frequency(start_deg, passes):
    t = two_pole(BAND)
    t = t * np.exp(1j * (np.radians(start_deg) - np.angle(t[0])))
    if passes:
        assert loopgain.margin(BAND, t).dc_db > 59
    else:
        with pytest.raises(loopgain.LoopGainError, match="wrong sense"):
            loopgain.margin(BAND, t)


@pytest.mark.parametrize("first, second", [(-150, -120), (-120, -150)])
def test_least_of_two_crossings(first, second):
    # down through 0 dB at 10^5.6 Hz, up at 10^6.5 Hz, down again at 10^(22/3) Hz
    gain = [(4, 40), (6, -10), (7, 10), (8, -20), (10, -60)]
    phase = [(4, -10), (5, first), (6.5, first), (7, second), (10, second)]
    result = loopgain.margin(*piecewise(gain, phase))
    assert result.pm_deg == pytest.approx(30)
    assert result.ugf_hz == pytest.approx(10 ** (5.6 if first < second else 22 / 3), rel=1e-6)
    assert result.dc_db == pytest.approx(40)


@pytest.mark.parametrize("points, passes", [(9, False), (10, True)])
def test_fewest_points(tmp_path, points, passes):
    frequency = np.logspace(4, 10, points)
    path = wrdata(tmp_path / "loop.txt", frequency, two_pole(frequency))
    if passes:
        assert loopgain.margin(*loopgain.read(path)).pm_deg > 0
    else:
        with pytest.raises(loopgain.LoopGainError, match="fewer than 10"):
            loopgain.read(path)


def test_frequencies_must_rise():
    frequency = BAND.copy()
    frequency[50] = frequency[49]
    with pytest.raises(loopgain.LoopGainError, match="rise strictly"):
        loopgain.margin(frequency, two_pole(BAND))


# ------------------------------------------------------------------------------
# reading
# ------------------------------------------------------------------------------
def test_ngspice_file_is_read():
    frequency, t = loopgain.read(CASES / "follower.txt")
    assert len(frequency) == 121 and frequency[0] == 1e4 and frequency[-1] == 1e10
    assert t[0] == pytest.approx(9.90092405e2 - 9.90759071e1j)


@pytest.mark.parametrize("name, words", [
    ("absent.txt", "missing"),
    ("empty.txt", "empty"),
    ("garbled.txt", "line 40 has 2 fields"),
    ("nan.txt", "line 61 holds nan"),
])
def test_bad_case_file_fails(name, words):
    with pytest.raises(loopgain.LoopGainError, match=words) as raised:
        loopgain.read(CASES / name)
    assert name in str(raised.value)


@pytest.mark.parametrize("edit, words", [
    (lambda lines: lines[:5] + [lines[5].split()[0] + " 1.0x3 0.0"] + lines[6:], "not a number"),
    (lambda lines: lines[:70] + [lines[70].split()[0] + " inf 0.0"] + lines[71:], "nan or inf"),
    (lambda lines: lines[:70] + [lines[70].split()[0] + " -nan 0.0"] + lines[71:], "nan or inf"),
    (lambda lines: [" frequency       t               t"] + lines, "line 1 holds a field"),
    (lambda lines: [" ".join(line.split()[:2]) for line in lines], "2 fields"),
    (lambda lines: [line + line for line in lines], "6 fields"),
    (lambda lines: lines[:30] + [""] + lines[30:], "line 31 has 0 fields"),
    (lambda lines: lines + lines, "rise strictly"),
])
def test_edited_file_fails(tmp_path, edit, words):
    lines = (CASES / "follower.txt").read_text().splitlines()
    path = tmp_path / "loop.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    with pytest.raises(loopgain.LoopGainError, match=words):
        loopgain.read(path)


# ------------------------------------------------------------------------------
# command
# ------------------------------------------------------------------------------
def test_command_prints_figures(capsys):
    assert cli.main(["loopgain", str(CASES / "follower.txt"), "--name", "loop.write_amp"]) == 0
    figures, problems = decks.parse(capsys.readouterr().out)
    assert problems == []
    assert set(figures) == {"loop.write_amp_pm_deg", "loop.write_amp_ugf_mhz", "loop.write_amp_dc_db"}
    assert figures["loop.write_amp_pm_deg"] == pytest.approx(closed_form()[1], abs=0.2)


def test_command_takes_pairs(capsys):
    good = str(CASES / "follower.txt")
    assert cli.main(["loopgain", "--pair", good, "write_amp", "--pair", good, "ret_buf"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split()[0] for line in lines] == [
        "write_amp_pm_deg", "write_amp_ugf_mhz", "write_amp_dc_db",
        "ret_buf_pm_deg", "ret_buf_ugf_mhz", "ret_buf_dc_db"]


@pytest.mark.parametrize("argv, words", [
    (["--pair", "follower.txt", "write_amp", "--pair", "nan.txt", "ret_buf"], "nan.txt"),
    (["nan.txt", "--name", "write_amp", "--pair", "follower.txt", "ret_buf"], "nan.txt"),
    (["--pair", "follower.txt", "write_amp", "--pair", "follower.txt", "write_amp"], "repeat"),
    (["follower.txt", "--name", "write amp"], "not a name"),
])
def test_command_fails_without_figures(capsys, argv, words):
    argv = [str(CASES / word) if word.endswith(".txt") else word for word in argv]
    assert cli.main(["loopgain", *argv]) == 1
    out, err = capsys.readouterr()
    assert out == "" and words in err


# ------------------------------------------------------------------------------
# comparison with ngspice
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def follower(tmp_path_factory):
    folder = tmp_path_factory.mktemp("follower")
    shutil.copyfile(CASES / "follower.sp", folder / "follower.sp")
    status, text = decks.ngspice("follower.sp", folder, dict(os.environ), timeout_s=120)
    assert status == 0 and decks.trouble(text) == [], text
    return {name: loopgain.margin(*loopgain.read(folder / f"{name}.txt")) for name in ("loop", "open")}


def test_broken_loop_matches_closed_form(follower):
    ugf, pm = closed_form()
    assert follower["loop"].pm_deg == pytest.approx(pm, abs=1.0)
    assert follower["loop"].ugf_hz == pytest.approx(ugf, rel=0.03)


def test_break_does_not_load_the_loop(follower):
    assert follower["loop"].pm_deg == pytest.approx(follower["open"].pm_deg, abs=1.0)
    assert follower["loop"].ugf_hz == pytest.approx(follower["open"].ugf_hz, rel=0.03)
