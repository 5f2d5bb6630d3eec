# ------------------------------------------------------------------------------
# test_switches.py: switch model against hand and simulated figures
# ------------------------------------------------------------------------------
import math
from pathlib import Path

import pytest

from llascasizer import sizes as sizemod
from llascasizer import switches as sw
from llascasizer import tables
from llascasizer.sizes import Mos

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
VDD = 1.2


@pytest.fixture(scope="module")
def corner_tables(kit):
    return {corner: tables.load(corner, TABLES, kit) for corner in ("tt", "ss", "ff")}


# ------------------------------------------------------------------------------
# worst-level search
# ------------------------------------------------------------------------------
def test_worst_level_at_high_end():
    level, value = sw.worst_level(lambda v: 100 + 1000 * v, 0.10, 0.60, 0.005)
    assert level == pytest.approx(0.60)
    assert value == pytest.approx(700)


def test_worst_level_at_low_end():
    level, value = sw.worst_level(lambda v: 800 - 1000 * v, 0.10, 0.60, 0.005)
    assert level == pytest.approx(0.10)
    assert value == pytest.approx(700)


@pytest.mark.parametrize("peak", [0.2113, 0.6871])
def test_worst_level_inside_the_range(peak):
    level, value = sw.worst_level(lambda v: 1000 - 5e4 * (v - peak) ** 2, 0.20, 0.70, 0.01)
    assert level == pytest.approx(peak, abs=1e-4)
    assert value == pytest.approx(1000, rel=1e-6)


def test_worst_level_of_two_peaks_takes_the_higher():
    def resistance(level):
        return max(900 - 1e5 * (level - 0.15) ** 2, 950 - 1e5 * (level - 0.55) ** 2)
    assert sw.worst_level(resistance, 0.10, 0.60, 0.005)[0] == pytest.approx(0.55, abs=1e-3)

    def mirrored(level):
        return max(950 - 1e5 * (level - 0.15) ** 2, 900 - 1e5 * (level - 0.55) ** 2)
    assert sw.worst_level(mirrored, 0.10, 0.60, 0.005)[0] == pytest.approx(0.15, abs=1e-3)


def test_worst_level_refuses_nan_and_bad_ranges():
    with pytest.raises(sw.SwitchError, match="not a number"):
        sw.worst_level(lambda v: math.nan if v > 0.3 else 1.0, 0.1, 0.6, 0.05)
    with pytest.raises(sw.SwitchError, match="not a range"):
        sw.worst_level(lambda v: 1.0, 0.6, 0.1, 0.05)
    with pytest.raises(sw.SwitchError, match="not positive"):
        sw.worst_level(lambda v: 1.0, 0.1, 0.6, 0.0)


def test_worst_level_of_an_open_switch_is_infinite():
    level, value = sw.worst_level(lambda v: math.inf if v > 0.5 else 1.0, 0.1, 0.6, 0.05)
    assert math.isinf(value) and level > 0.5


# ------------------------------------------------------------------------------
# on-resistance against the hand-calculation decks
# ------------------------------------------------------------------------------
def tg(width, fingers=1):
    return [Mos("nmos", width, fingers, 0.13), Mos("pmos", width, fingers, 0.13)]


@pytest.mark.parametrize("corner, level, kohm_um", [
    ("ss", 0.60, 7.81), ("tt", 0.60, 5.51), ("ff", 0.60, 3.75), ("ss", 0.30, 1.44),
])
def test_ron_of_a_4um_finger_against_the_hand_decks(corner_tables, corner, level, kohm_um):
    # Ron x W of doc/hand_calculation.rst section 3, 1 mV across a 4 um finger
    devices = tg(4.0) if level > 0.5 else [Mos("nmos", 4.0, 1, 0.13)]
    ron = sw.ron(corner_tables[corner], devices, level, VDD)
    assert ron * 4.0 / 1e3 == pytest.approx(kohm_um, rel=0.03)


def test_transmission_gate_conducts_least_at_the_top_of_the_range(corner_tables):
    # design review R7: 95 uS/um at 0.60 V against 121 uS/um at 0.55 V at ss,
    # which matches a 1 um finger
    ss = corner_tables["ss"]
    per_um = {level: 1 / sw.ron(ss, tg(1.0), level, VDD) / 1.0 * 1e6 for level in (0.55, 0.60)}
    assert per_um[0.60] == pytest.approx(95, rel=0.10)
    assert per_um[0.55] == pytest.approx(121, rel=0.10)
    level, _ = sw.worst_level(lambda v: sw.ron(ss, tg(4.0), v, VDD), 0.10, 0.60, 0.005)
    assert level == pytest.approx(0.60)


def test_hand_sizes_against_the_simulated_cell(corner_tables):
    # simulated Ron of the hand sizes at ss, doc/hand_calculation.rst section 5
    cell = sizemod.load("cs1p0")
    ss = corner_tables["ss"]
    s1 = list(cell.switches["s1"].values())
    assert sw.worst_level(lambda v: sw.ron(ss, s1, v, VDD), 0.10, 0.60, 0.005)[1] == pytest.approx(495, rel=0.03)
    assert sw.ron(ss, [cell.switches["s2"]["nmos"]], 0.30, VDD) == pytest.approx(248, rel=0.03)
    assert sw.ron(ss, [cell.switches["s4"]["nmos"]], 0.40, VDD) == pytest.approx(589, rel=0.03)


# ------------------------------------------------------------------------------
# charge and capacitance
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("variant, corner, total_fc", [
    ("cs1p0", "tt", 8.83), ("cs1p0", "ss", 8.40), ("cs1p0", "ff", 9.34),
    ("cs0p5", "tt", 5.12), ("cs0p5", "ss", 4.91), ("cs0p5", "ff", 5.38),
])
def test_released_charge_of_s2_against_the_hand_decks(corner_tables, variant, corner, total_fc):
    # total charge through WB and RET as S2 opens, doc/hand_calculation.rst section 6
    s2 = sizemod.load(variant).switches["s2"]["nmos"]
    charge = sw.released_charge(corner_tables[corner], s2, 0.30, VDD)
    assert charge * 1e15 == pytest.approx(total_fc, rel=0.05)


def test_injected_charge_signs(corner_tables):
    tt = corner_tables["tt"]
    nmos, pmos = tg(4.0)
    assert sw.injected_charge(tt, [nmos], 0.3, VDD, 0.5) < 0
    assert sw.injected_charge(tt, [pmos], 0.9, VDD, 0.5) > 0
    both = sw.injected_charge(tt, [nmos, pmos], 0.6, VDD, 0.5)
    alone = sw.injected_charge(tt, [nmos], 0.6, VDD, 0.5) + sw.injected_charge(tt, [pmos], 0.6, VDD, 0.5)
    assert both == pytest.approx(alone)


def test_released_charge_grows_with_gate_drive(corner_tables):
    tt = corner_tables["tt"]
    nmos = Mos("nmos", 4.0, 1, 0.13)
    assert sw.released_charge(tt, nmos, 0.1, VDD) > sw.released_charge(tt, nmos, 0.5, VDD)


def test_off_capacitance_is_overlap_and_junction(corner_tables):
    tt = corner_tables["tt"]
    nmos = Mos("nmos", 4.0, 1, 0.13)
    bus = sw.off_capacitance(tt, nmos, 0.3, VDD)
    side = sw.overlap(tt, nmos)
    assert side < bus < 4 * side
    # a junction at more reverse bias holds less charge per volt
    assert sw.off_capacitance(tt, nmos, 0.6, VDD) < sw.off_capacitance(tt, nmos, 0.1, VDD)
