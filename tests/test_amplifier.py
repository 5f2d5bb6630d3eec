# ------------------------------------------------------------------------------
# test_amplifier.py: designs, margin rule, finger grid and gm/ID densities
# ------------------------------------------------------------------------------
import copy
import json
import math
import re
from pathlib import Path

import pytest
from scipy.optimize import brentq

from llascasizer import amplifier as amp
from llascasizer import tables
from llascasizer import topology as topologies

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "tables"
BLOCK_CASE = ROOT / "tests" / "cases" / "sizes" / "cs1p0_blocks.json"
AmplifierError = amp.AmplifierError

LOW, HIGH = 0.10, 0.60

# the output NMOS of write_amp may enter triode at the bottom of the range
EXEMPT = {("write_amp", "MON", LOW)}


@pytest.fixture(scope="module")
def tt(kit):
    return tables.load("tt", TABLES, kit)


def margin(device, margin_mv, corner="ss", level=LOW, block="write_amp"):
    return amp.Margin(block, device, corner, level, margin_mv * 1e-3)


def healthy(block="write_amp"):
    """Margins well above the rule for a few devices at every corner and both ends."""
    return [margin(device, 120 + index, corner, level, block)
            for index, device in enumerate(("MT", "M3B", "M4B", "M5B", "M6B", "MOP"))
            for corner in ("ss", "ff", "ss_cold") for level in (LOW, HIGH)]


@pytest.fixture(scope="module")
def blocks():
    return json.loads(BLOCK_CASE.read_text())["blocks"]


# ------------------------------------------------------------------------------
# designs from sizes.json
# ------------------------------------------------------------------------------
def test_follower_design_from_its_entry(blocks):
    design = amp.design_from("ret_buf", blocks["ret_buf"])
    assert design.topology is topologies.FOLLOWER
    assert design.caps == pytest.approx({"cg": 0.0, "cd": 0.5e-12})
    assert dict(design.compensation) == pytest.approx({"N1": 0.1e-12})
    assert dict(design.grounded) == pytest.approx({"VG": 0.0, "OUT": 0.5e-12})
    assert design.feedback == "REP"
    assert design.nodes == topologies.FOLLOWER.nodes and design.nodes[-1] == "OUT"
    assert {"VG", "N1", "REP"} <= set(design.nodes)
    assert list(design.devices) == [row[0] for row in topologies.FOLLOWER.devices]


def test_write_amplifier_design_from_its_entry(blocks):
    design = amp.design_from("write_amp", blocks["write_amp"])
    assert design.topology is topologies.CANDIDATE_A
    assert dict(design.compensation) == pytest.approx({"FB": 0.4e-12, "SB": 0.4e-12})
    assert design.grounded == ()
    assert design.feedback == "OUT"
    assert design.currents["leg"] == pytest.approx(10e-6)


@pytest.mark.parametrize("name", ["write_amp", "ret_buf"])
def test_entry_without_topology_fails(blocks, name):
    block = copy.deepcopy(blocks[name])
    del block["topology"]
    with pytest.raises(AmplifierError, match=f"{name}: the entry names no topology"):
        amp.design_from(name, block)


def test_unknown_topology_fails(blocks):
    block = dict(blocks["ret_buf"], topology="D")
    with pytest.raises(AmplifierError, match="ret_buf: topology 'D' is not one of A, B, C, S"):
        amp.design_from("ret_buf", block)


@pytest.mark.parametrize("value", [None, -0.1, "0.5", True, math.nan])
def test_missing_or_garbled_capacitor_fails(blocks, value):
    block = copy.deepcopy(blocks["ret_buf"])
    if value is None:
        del block["caps_pf"]["cd"]
    else:
        block["caps_pf"]["cd"] = value
    with pytest.raises(AmplifierError, match=re.escape(f"ret_buf: capacitor cd is {value!r} pF")):
        amp.design_from("ret_buf", block)


@pytest.mark.parametrize("value", [[0.0, 0.5], 0.5])
def test_capacitor_table_that_is_not_a_table_fails(blocks, value):
    block = dict(blocks["ret_buf"], caps_pf=value)
    with pytest.raises(AmplifierError, match=re.escape(f"ret_buf: caps_pf is {value!r}, not a table")):
        amp.design_from("ret_buf", block)


def test_design_without_topology_has_no_operating_point():
    design = amp.Design("ret_buf", {}, 0.1e-12)
    with pytest.raises(AmplifierError, match="ret_buf: the design names no topology"):
        amp.point(design, None, 0.3, 1.2)


# ------------------------------------------------------------------------------
# margin rule of design review R1
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("entry, text", [
    (margin("M4B", 49, "ss_cold", LOW), "write_amp M4B keeps 49 mV of VDS - VDSsat at ss_cold with the input at 0.10 V"),
    (margin("M6B", 49, "ff", HIGH), "write_amp M6B keeps 49 mV of VDS - VDSsat at ff with the input at 0.60 V"),
    (margin("MT", 49, "ss", 0.30, "ret_buf"), "ret_buf MT keeps 49 mV of VDS - VDSsat at ss with the input at 0.30 V"),
])
def test_one_millivolt_short_is_refused(entry, text):
    with pytest.raises(AmplifierError, match=text):
        amp.check_margins(healthy() + [entry], EXEMPT)


@pytest.mark.parametrize("level", [LOW, HIGH])
def test_one_millivolt_inside_is_accepted(level):
    least = amp.check_margins(healthy() + [margin("M4B", 51, "ss_cold", level)], EXEMPT)
    assert (least.device, least.corner, least.level_v) == ("M4B", "ss_cold", level)
    assert least.margin_v == pytest.approx(0.051)


def test_short_device_is_found_first_or_last():
    short = margin("M5B", 49, "ss", HIGH)
    for margins in ([short] + healthy(), healthy() + [short]):
        with pytest.raises(AmplifierError, match="write_amp M5B keeps 49 mV .* at ss with the input at 0.60 V"):
            amp.check_margins(margins, EXEMPT)


@pytest.mark.parametrize("first, second", [(40, 45), (45, 40)])
def test_worse_of_two_short_devices_is_named(first, second):
    margins = healthy() + [margin("M4B", first, "ss_cold", LOW), margin("M6B", second, "ff", HIGH)]
    worse = "M4B keeps 40 mV" if first < second else "M6B keeps 40 mV"
    with pytest.raises(AmplifierError, match=rf"{worse} .*\(2 short in all\)"):
        amp.check_margins(margins, EXEMPT)


def test_exempt_output_nmos_at_the_low_end_is_accepted():
    least = amp.check_margins(healthy() + [margin("MON", -250, "ss_cold", LOW)], EXEMPT)
    assert least.device != "MON"


@pytest.mark.parametrize("entry", [
    margin("MON", 49, "ss_cold", HIGH),
    margin("MON", 49, "ss", LOW, "ret_buf"),
    margin("MOP", 49, "ss", LOW),
])
def test_exemption_covers_only_the_write_amp_output_nmos_at_the_low_end(entry):
    with pytest.raises(AmplifierError, match=f"{entry.block} {entry.device} keeps 49 mV"):
        amp.check_margins(healthy() + [entry], EXEMPT)


def test_no_margins_fail():
    with pytest.raises(AmplifierError, match="no VDS - VDSsat margin"):
        amp.check_margins([], EXEMPT)


def test_only_exempt_margins_fail_by_name():
    with pytest.raises(AmplifierError, match="margin is exempt"):
        amp.check_margins([margin("MON", 20, "ss", LOW)], EXEMPT)


@pytest.mark.parametrize("device", ["M4B", "MON"])
def test_nan_margin_fails(device):
    entry = amp.Margin("write_amp", device, "ss", LOW, math.nan)
    with pytest.raises(AmplifierError, match=f"write_amp {device}: margin at ss, 0.10 V is not a number"):
        amp.check_margins(healthy() + [entry], EXEMPT)


# ------------------------------------------------------------------------------
# whole fingers on the drawing grid
# ------------------------------------------------------------------------------
WIDTHS = (0.05, 0.29, 0.32, 0.7, 3.32, 4.99, 5.0, 5.01, 9.955, 9.99, 10.0, 10.01, 14.9, 49.37, 361.3)



@pytest.mark.parametrize("max_finger_um", [5.0, 10.0, 4.98])
def test_fingers_stay_within_the_maximum_on_the_step(max_finger_um):
    for width in WIDTHS:
        fingers, total = amp.whole_fingers(width, max_finger_um, 0.05)
        finger = total / fingers
        assert fingers >= 1 and isinstance(fingers, int), width
        assert finger <= max_finger_um + 1e-9, width
        assert finger >= amp.MIN_FINGER_UM - 1e-9, width
        assert abs(finger / 0.05 - round(finger / 0.05)) < 1e-6, width
        # the nearest step, unless the least finger holds it up
        assert finger == pytest.approx(max(width / fingers, amp.MIN_FINGER_UM), abs=0.025 + 1e-9), width


def test_finger_count_is_the_least_that_fits():
    assert amp.whole_fingers(10.0, 5.0, 0.05) == (2, 10.0)
    assert amp.whole_fingers(10.01, 5.0, 0.05) == (3, 10.05)
    assert amp.whole_fingers(0.1, 5.0, 0.05) == (1, 0.3)


# ------------------------------------------------------------------------------
# current density of a gm/ID
# ------------------------------------------------------------------------------
def fresh_gm_id(table, kind, l_um, current, wf_um, vds=0.3):
    def log_error(vgs):
        found = table.lookup(kind, wf_um, l_um, vgs, vds, 0.0, 1, quantities=("id",))["id"]
        return math.log(max(found, 1e-30) / current)
    vgs = brentq(log_error, 0.0, 1.2, xtol=1e-6)
    return table.lookup(kind, wf_um, l_um, vgs, vds, 0.0, 1, quantities=("id", "gm")).gm_id


# gm/ID and L of device roles in the specification files
@pytest.mark.parametrize("kind, l_um, gm_id", [
    ("nmos", 0.5, 24.6), ("pmos", 0.5, 21.7), ("pmos", 0.26, 25.9), ("nmos", 0.26, 19.8),
    ("pmos", 2.0, 12.5), ("nmos", 0.18, 15.0), ("pmos", 0.18, 13.0), ("nmos", 1.0, 28.5), ("pmos", 1.0, 5.0),
])
def test_density_gives_its_gm_id_back(tt, kind, l_um, gm_id):
    per_um = amp.density(tt, kind, l_um, gm_id, 10.0)
    assert fresh_gm_id(tt, kind, l_um, per_um * 10.0, 10.0) == pytest.approx(gm_id, rel=0.02)


@pytest.mark.parametrize("kind, l_um, gm_id", [("nmos", 0.5, 35.0), ("pmos", 0.26, 34.0)])
def test_unreachable_gm_id_fails(tt, kind, l_um, gm_id):
    with pytest.raises(AmplifierError, match=f"{kind} at L = {l_um:g} um reaches no gm/ID of {gm_id:g} in table tt"):
        amp.density(tt, kind, l_um, gm_id, 10.0)


# ------------------------------------------------------------------------------
# edge of the gm/ID band
# ------------------------------------------------------------------------------
# last and lowest VGS of the 40 halvings in density()
LOWEST_VGS = 1.2 / 2 ** 40

# PMOS gm/ID rises by about 2 % above its value at the lowest VGS before it
# falls, so half a percent past the reach is met on that rise there. Only the
# NMOS lengths land on the band edge itself.
EDGES = [("nmos", 0.5), ("nmos", 1.0), ("pmos", 0.26), ("pmos", 2.0)]


def table_gm_id(table, kind, l_um, vgs):
    return table.lookup(kind, 10.0, l_um, vgs, 0.3, 0.0, 1, quantities=("id", "gm")).gm_id


def reach(table, kind, l_um):
    return table_gm_id(table, kind, l_um, LOWEST_VGS)


def peak(table, kind, l_um):
    return max(table_gm_id(table, kind, l_um, LOWEST_VGS + step * 0.0025) for step in range(481))


@pytest.mark.parametrize("kind, l_um", EDGES)
def test_gm_id_half_a_percent_past_the_reach_is_found(tt, kind, l_um):
    assert amp.density(tt, kind, l_um, 1.005 * reach(tt, kind, l_um), 10.0) > 0


@pytest.mark.parametrize("limit, factor", [(reach, 1.30), (peak, 1.025)], ids=["reach", "peak"])
@pytest.mark.parametrize("kind, l_um", EDGES)
def test_gm_id_past_the_band_fails(tt, kind, l_um, limit, factor):
    gm_id = factor * limit(tt, kind, l_um)
    with pytest.raises(AmplifierError, match=f"{kind} at L = {l_um:g} um reaches no gm/ID of {gm_id:g} in table tt"):
        amp.density(tt, kind, l_um, gm_id, 10.0)
