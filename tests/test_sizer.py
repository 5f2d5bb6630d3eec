# ------------------------------------------------------------------------------
# test_sizer.py: switch sizes of sca_cell and their bounds
# ------------------------------------------------------------------------------
import dataclasses
import tomllib
from pathlib import Path

import pytest

from llascasizer import sizer as sizermod
from llascasizer import sizes as sizemod
from llascasizer import spec as specmod
from llascasizer import switches as sw
from llascasizer.sizes import Mos, SizeError

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"

# every specification file of specs/, sized by make into build/VARIANT/
VARIANTS = specmod.variants(ROOT / "specs")


@pytest.fixture(scope="module")
def sizers(kit):
    return {variant: sizermod.Sizer(specmod.load(ROOT / "specs" / f"{variant}.toml", ROOT), kit, TABLES)
            for variant in VARIANTS}


@pytest.fixture(scope="module")
def built():
    """Sizes that make wrote with llascasizer size."""
    return {variant: sizemod.read_json(sizemod.json_path(variant, ROOT / "build"), variant)
            for variant in VARIANTS}


def with_values(spec, **changes):
    values = dict(spec.values)
    values.update({key.replace("__", "."): value for key, value in changes.items()})
    return dataclasses.replace(spec, values=values)


def narrower(devices, step):
    return [dataclasses.replace(mos, w_finger_um=round(mos.w_finger_um - step, 4)) for mos in devices]


# ------------------------------------------------------------------------------
# bisection and the bounds of the search
# ------------------------------------------------------------------------------
def stub(max_finger_um=5.0, max_fingers=8, step_um=0.05):
    sizer = sizermod.Sizer.__new__(sizermod.Sizer)
    sizer.spec = {"switches.step_um": step_um, "switches.max_finger_um": max_finger_um,
                  "switches.max_fingers": max_fingers, "switches.l_um": 0.13}
    return sizer


def total(devices):
    return sum(mos.w_um for mos in devices)


def test_smallest_width_that_meets():
    devices = stub().smallest("S1", ("nmos",), lambda d: total(d) >= 14.4 - 1e-9, total, "14.4 um")
    assert total(devices) == pytest.approx(14.4)
    assert (devices[0].fingers, devices[0].w_finger_um) == (3, 4.8)


def test_widest_finger_just_too_narrow_takes_another_finger():
    devices = stub(max_finger_um=4.75).smallest("S1", ("nmos",), lambda d: total(d) >= 14.4 - 1e-9, total, "")
    assert devices[0].fingers == 4


def test_finger_count_just_too_small_is_refused():
    with pytest.raises(SizeError, match="S1: no size up to 3 fingers of 4.75 um meets 14.4 um"):
        stub(max_finger_um=4.75, max_fingers=3).smallest(
            "S1", ("nmos",), lambda d: total(d) >= 14.4 - 1e-9, total, "14.4 um")


def test_narrowest_finger_is_the_least_width():
    devices = stub().smallest("S4", ("nmos",), lambda d: True, total, "")
    assert (devices[0].fingers, devices[0].w_finger_um) == (1, 0.3)


def test_cost_decides_between_finger_counts_in_both_orders():
    def meets(devices):
        return total(devices) >= 3.0 - 1e-9
    fewer = stub().smallest("S2", ("nmos",), meets, lambda d: total(d) + d[0].fingers, "")
    more = stub().smallest("S2", ("nmos",), meets, lambda d: total(d) - d[0].fingers, "")
    assert fewer[0].fingers == 1
    assert more[0].fingers == 8


# ------------------------------------------------------------------------------
# sizes of the committed specifications
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("variant", VARIANTS)
def test_built_sizes_meet_every_share(sizers, built, variant):
    sizer = sizers[variant]
    cell, figures = built[variant]
    spec = sizer.spec
    target = (1 - spec["track.margin"]) * spec["track.tau_ns"]
    for corner in sizer.corners:
        assert figures["track"][corner.name]["tau_ns"] <= target
        assert figures["read"][corner.name]["switch_tau_ns"] <= spec["read.switch_tau_ns"]
        s2 = figures["switches"]["s2"][corner.name]["ron_ohm"]
        assert s2 * corner.cs_f <= spec["track.s2_share"] * spec["track.tau_ns"] * 1e-9
    assert cell.units == sizer.units
    assert sizer.typical_cs_f == pytest.approx(spec["cs.value_pf"] * 1e-12, rel=0.1)


@pytest.mark.parametrize("variant", VARIANTS)
def test_one_step_narrower_misses_a_share(sizers, built, variant):
    sizer = sizers[variant]
    spec = sizer.spec
    step = spec["switches.step_um"]
    cell, _ = built[variant]
    s1, s2 = list(cell.switches["s1"].values()), list(cell.switches["s2"].values())
    s3, s4 = list(cell.switches["s3"].values()), list(cell.switches["s4"].values())
    vret, vcmr = spec["levels.vret_v"], spec["levels.vcmr_v"]
    tau = spec["track.tau_ns"] * 1e-9
    switch_tau = spec["read.switch_tau_ns"] * 1e-9

    def s2_meets(devices):
        return all(sw.ron(c.table, devices, vret, sizer.vdd) * c.cs_f <= spec["track.s2_share"] * tau
                   for c in sizer.corners)

    def s4_meets(devices):
        return all(sw.ron(c.table, devices, vcmr, sizer.vdd) * sizer.cser(c) <= spec["read.s4_share"] * switch_tau
                   for c in sizer.corners)

    def s3_meets(devices):
        low, high = spec.vout_range
        return all((sizer.ron_worst(devices, c, low, high)[1] + sw.ron(c.table, s4, vcmr, sizer.vdd))
                   * sizer.cser(c) <= switch_tau for c in sizer.corners)

    def s1_meets(devices):
        return all(sizer.track_tau(devices, s2, s3, s4, c)[1] <= (1 - spec["track.margin"]) * tau
                   for c in sizer.corners)

    for meets, devices in ((s2_meets, s2), (s4_meets, s4), (s3_meets, s3), (s1_meets, s1)):
        assert meets(devices)
        assert not meets(narrower(devices, step))


def test_too_few_fingers_are_refused(sizers):
    sizer = sizers["cs1p0"]
    sizer.spec = with_values(sizer.spec, switches__max_fingers=2, switches__max_finger_um=4.0)
    try:
        with pytest.raises(SizeError, match="S1: no size up to 2 fingers of 4 um"):
            sizer.size()
    finally:
        sizer.spec = specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)


# ------------------------------------------------------------------------------
# capacitor and corners
# ------------------------------------------------------------------------------
def test_capacitor_corners(sizers):
    corners = {corner.name: corner.cs_f for corner in sizers["cs1p0"].corners}
    # 8 units of 9.1 um: 124.2 fF of area and 1.46 fF of fringe each, area term x 1.1 at ss
    assert corners["tt"] == pytest.approx(8 * (9.1 ** 2 * 1.5e-15 + 4 * 9.1 * 40e-18))
    assert corners["ss"] == pytest.approx(8 * (9.1 ** 2 * 1.65e-15 + 4 * 9.1 * 40e-18))
    assert corners["ff"] == pytest.approx(8 * (9.1 ** 2 * 1.35e-15 + 4 * 9.1 * 40e-18))
    assert corners["sf"] == corners["tt"] == corners["fs"]


def test_capacitance_between_unit_counts_is_refused(kit):
    spec = specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)
    with pytest.raises(SizeError, match="not within 10 % of a whole number"):
        sizermod.Sizer(with_values(spec, cs__value_pf=0.19), kit, TABLES)


def test_corner_at_another_temperature_than_its_table_is_refused(kit, tmp_path):
    limits = tmp_path / "limits.toml"
    text = (ROOT / "signoff" / "sca_channel.limits.toml").read_text()
    limits.write_text(text.replace("temp    = 27", "temp    = 30", 1))
    data = (ROOT / "specs" / "cs1p0.toml").read_text().replace(
        'limits  = "signoff/sca_channel.limits.toml"', f'limits  = "{limits}"')
    path = tmp_path / "cs1p0.toml"
    path.write_text(data)
    assert tomllib.loads(data)["limits"] == str(limits)
    with pytest.raises(SizeError, match="corner tt is at 30 C, but the tt table is at 27 C"):
        sizermod.Sizer(specmod.load(path), kit, TABLES)


# ------------------------------------------------------------------------------
# time constant against the hand calculation
# ------------------------------------------------------------------------------
def test_time_constant_of_the_hand_sizes(sizers):
    # doc/hand_calculation.rst section 5: (495 + 248 + 100) ohm x 1.105 pF = 0.931 ns
    # from the simulated Ron at ss, and 0.940 ns from the AC run of the cell
    # the hand calculation was made over the range from 0.10 V
    sizer = sizers["cs1p0"]
    hand = sizemod.load("cs1p0")
    devices = {name: list(hand.switches[name].values()) for name in ("s1", "s2", "s3", "s4")}
    ss = next(corner for corner in sizer.corners if corner.name == "ss")
    sizer.spec = sizer.spec.with_floor(0.10)
    try:
        level, tau = sizer.track_tau(devices["s1"], devices["s2"], devices["s3"], devices["s4"], ss)
    finally:
        sizer.spec = specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)
    assert level == pytest.approx(0.60)
    assert tau * 1e9 == pytest.approx((495 + 248 + 100) * 1.105e-3, rel=0.03)
    assert tau * 1e9 == pytest.approx(0.940, rel=0.03)
