# ------------------------------------------------------------------------------
# test_switches.py: switch model against hand and simulated figures
# ------------------------------------------------------------------------------
import math
import shutil
from pathlib import Path

import pytest

from llascasizer import decks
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
    s3 = list(cell.switches["s3"].values())
    assert sw.worst_level(lambda v: sw.ron(ss, s3, v, VDD), 0.20, 0.70, 0.005)[1] == pytest.approx(1450, rel=0.03)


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


# ------------------------------------------------------------------------------
# step left on the load as a switch opens
# ------------------------------------------------------------------------------
CS_SS = 8 * (9.1 ** 2 * 1.65e-15 + 4 * 9.1 * 40e-18)


def test_opening_step_signs(corner_tables):
    tt = corner_tables["tt"]
    nmos, pmos = tg(4.0)
    assert sw.opening_step(tt, [nmos], 0.3, VDD, 1e-12, 300, 100e-12) < 0
    assert sw.opening_step(tt, [pmos], 0.9, VDD, 1e-12, 300, 100e-12) > 0


def test_fast_edge_leaves_half_the_released_charge(corner_tables):
    # With no time to flow back and the far plate held, each end takes half of
    # what the device releases.
    ss = corner_tables["ss"]
    nmos = Mos("nmos", 6.5, 2, 0.13)
    step = sw.opening_step(ss, [nmos], 0.3, VDD, 1e-12, 0.0, 0.01e-12)
    assert step == pytest.approx(-0.5 * sw.released_charge(ss, nmos, 0.3, VDD) / 1e-12, rel=0.02)


def test_device_that_never_conducts_couples_its_overlap(corner_tables):
    tt = corner_tables["tt"]
    nmos = Mos("nmos", 4.0, 1, 0.13)
    step = sw.opening_step(tt, [nmos], VDD, VDD, 1e-12, 300, 100e-12)
    assert step == pytest.approx(-sw.off_overlap_charge(tt, nmos, VDD) / 1e-12, rel=1e-3)


def test_off_overlap_shrinks_as_the_gate_moves_away(corner_tables):
    ss = corner_tables["ss"]
    for kind in ("nmos", "pmos"):
        mos = Mos(kind, 4.8, 3, 0.13)
        side = sw.overlap(ss, mos)
        assert sw.off_overlap_charge(ss, mos, 0.01) == pytest.approx(side * 0.01, rel=0.01)
        assert 0.85 * side * 1.1 < sw.off_overlap_charge(ss, mos, 1.1) < 0.95 * side * 1.1
    assert sw.off_overlap_charge(ss, Mos("nmos", 4.8, 3, 0.13), 0.0) == 0.0


def test_slow_edge_and_strong_drive_leave_less(corner_tables):
    ss = corner_tables["ss"]
    s2 = [Mos("nmos", 3.25, 2, 0.13)]
    fast, slow = (sw.opening_step(ss, s2, 0.3, VDD, CS_SS, 500, edge) for edge in (100e-12, 2e-9))
    assert abs(slow) < abs(fast)
    held, loose = (sw.opening_step(ss, s2, 0.3, VDD, CS_SS, far, 100e-12) for far in (0.0, 1000.0))
    assert abs(loose) < abs(held)


@pytest.mark.parametrize("write_level, edge_ps, step_mv", [(0.10, 100, 3.88), (0.60, 100, 3.58), (0.60, 500, 3.30)])
def test_s2_step_of_the_hand_sizes_against_the_hand_decks(corner_tables, write_level, edge_ps, step_mv):
    # doc/hand_calculation.rst section 6: cs1p0 at ss, RET through 100 ohm
    ss = corner_tables["ss"]
    hand = sizemod.load("cs1p0")
    s1 = list(hand.switches["s1"].values())
    step = sw.opening_step(ss, [hand.switches["s2"]["nmos"]], 0.30, VDD, CS_SS,
                           sw.ron(ss, s1, write_level, VDD), edge_ps * 1e-12, near_ohm=100)
    assert -step * 1e3 == pytest.approx(step_mv, rel=0.15)


def test_opening_step_refuses_a_missing_load(corner_tables):
    nmos = Mos("nmos", 4.0, 1, 0.13)
    with pytest.raises(sw.SwitchError, match="positive load"):
        sw.opening_step(corner_tables["tt"], [nmos], 0.3, VDD, 0.0, 300, 100e-12)
    with pytest.raises(sw.SwitchError, match="positive load"):
        sw.opening_step(corner_tables["tt"], [nmos], 0.3, VDD, 1e-12, 300, 0.0)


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


# ------------------------------------------------------------------------------
# opening step against ngspice
# ------------------------------------------------------------------------------
def test_opening_step_against_single_devices_and_a_gate(corner_tables, kit, tmp_path):
    # benches/switch/opening_ss.sp: 3 x 4.8 um devices onto 1.1047 pF and 326 ohm
    shutil.copy(ROOT / "benches" / "switch" / "opening_ss.sp", tmp_path)
    kit.place_spiceinit(tmp_path)
    status, log = decks.ngspice("opening_ss.sp", tmp_path, kit.environment(), timeout_s=300)
    figures, problems = decks.parse(log)
    assert status == 0 and problems == [], problems

    ss = corner_tables["ss"]
    nmos, pmos = Mos("nmos", 4.8, 3, 0.13), Mos("pmos", 4.8, 3, 0.13)
    for name, devices, tolerance in (("n", [nmos], 0.02), ("p", [pmos], 0.02), ("t", [nmos, pmos], 0.10)):
        for level in (0.10, 0.30, 0.60):
            simulated = figures[f"opening.{name}{round(level * 100):03d}_mv"]
            model = sw.opening_step(ss, devices, level, VDD, 1.1047e-12, 326, 100e-12) * 1e3
            assert model == pytest.approx(simulated, rel=tolerance), (name, level)


# ------------------------------------------------------------------------------
# bus capacitance against an AC run of the sized cell
# ------------------------------------------------------------------------------
def test_write_bus_capacitance_of_s1_against_ac(corner_tables, kit, tmp_path):
    # every switch open, WB at two levels, C from the current at 1 MHz
    cell = sizemod.read("cs1p0", ROOT / "build" / "cs1p0" / "sizes.json")
    shutil.copy(ROOT / "build" / "cs1p0" / "sca_cell.spice", tmp_path)
    lines = ["bus: write-bus capacitance of the open S1, cs1p0 at ss", *kit.model_lines("ss"), ".temp 85",
             ".include sca_cell.spice", "vdd vdd 0 1.2", "vcm cm 0 0.4", "vret ret 0 0.3"]
    for name, level in (("lo", 0.10), ("hi", 0.60)):
        lines += [f"v{name} wb{name} 0 dc {level} ac 1",
                  f"x{name} wb{name} ret cm cm 0 vdd 0 0 vdd 0 vdd 0 sca_cell"]
    lines += [".control", "set num_threads=1", "ac lin 1 1meg 1meg"]
    for name in ("lo", "hi"):
        lines += [f"let c{name} = -imag(i(v{name})) / (2 * pi * 1e6) * 1e15",
                  f'echo "bus.{name}_ff = $&c{name}"']
    lines += [".endc", ".end"]
    (tmp_path / "bus.sp").write_text("\n".join(lines) + "\n")
    kit.place_spiceinit(tmp_path)
    status, log = decks.ngspice("bus.sp", tmp_path, kit.environment(), timeout_s=300)
    figures, problems = decks.parse(log)
    assert status == 0 and problems == [], problems

    ss = corner_tables["ss"]
    s1 = list(cell.switches["s1"].values())
    for name, level in (("lo", 0.10), ("hi", 0.60)):
        model = sum(sw.off_capacitance(ss, mos, level, VDD) for mos in s1) * 1e15
        assert model == pytest.approx(figures[f"bus.{name}_ff"], rel=0.10), name
