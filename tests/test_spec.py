# ------------------------------------------------------------------------------
# test_spec.py: specification files and the limits they rely on
# ------------------------------------------------------------------------------
import re
import tomllib
from pathlib import Path

import pytest

from llascasizer import spec as specmod

from conftest import edited

ROOT = Path(__file__).resolve().parent.parent
SpecError = specmod.SpecError

# the variants are the specification files of specs/
VARIANTS = specmod.variants(ROOT / "specs")


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    return repr(value).replace("'", '"')


def table_lines(data, prefix=""):
    lines = [f"{key} = {toml_value(value)}" for key, value in data.items() if not isinstance(value, dict)]
    for name, table in data.items():
        if isinstance(table, dict):
            lines.append(f"[{prefix}{name}]")
            lines += table_lines(table, f"{prefix}{name}.")
    return lines


def spec_text(data):
    return "\n".join(table_lines(data)) + "\n"


@pytest.fixture
def spec_case(tmp_path):
    """A copy of the cs1p0 specification with one dotted field set, or removed by None."""
    def write(field=None, value=None, raw=None):
        data = tomllib.loads((ROOT / "specs" / "cs1p0.toml").read_text())
        data["limits"] = str(ROOT / data["limits"])
        if field:
            data = edited(data, field, value)
        path = tmp_path / "cs1p0.toml"
        text = spec_text(data)
        if raw:
            text = re.sub(raw[0], raw[1], text, flags=re.M)
        path.write_text(text)
        return path
    return write


# ------------------------------------------------------------------------------
# committed files
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("variant", VARIANTS)
def test_committed_specification_loads(variant):
    spec = specmod.load(ROOT / "specs" / f"{variant}.toml", ROOT)
    assert spec.variant == variant
    assert spec.vdd == 1.2
    assert spec.vin_range[1] - spec.vin_range[0] == pytest.approx(0.5)
    assert [corner.name for corner in spec.corners] == ["tt", "ff", "ss"]
    assert spec.params["track_ns"] == 23


def test_reference_specification_levels():
    """The range from 0.05 V and the read output from 0.20 V of design review D1."""
    spec = specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)
    assert spec.vin_range == pytest.approx((0.05, 0.55))
    assert spec.vout_range == pytest.approx((0.20, 0.70))


def test_copy_loads(spec_case):
    assert specmod.load(spec_case()).values == specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT).values


def test_variants_are_the_specification_files(tmp_path):
    """Every TOML file of the folder is a variant, and the files of its subfolders are not."""
    assert "cs1p0" in VARIANTS and "cs0p5" in VARIANTS
    (tmp_path / "hand").mkdir()
    for name in ("zz9", "cs2p0", "hand/cs1p0", "notes"):
        (tmp_path / f"{name}.toml").write_text("")
    (tmp_path / "notes.txt").write_text("")
    assert specmod.variants(tmp_path) == ["cs2p0", "notes", "zz9"]
    assert specmod.variants(tmp_path / "absent") == []


# ------------------------------------------------------------------------------
# a variant is a file
# ------------------------------------------------------------------------------
def made_up(tmp_path, name, variant=None):
    """specs/cs1p0.toml copied to NAME.toml with its variant field set to VARIANT (default NAME)."""
    text = (ROOT / "specs" / "cs1p0.toml").read_text()
    text = re.sub(r'(?m)^variant\s*=.*$', f'variant = "{variant or name}"', text)
    path = tmp_path / f"{name}.toml"
    path.write_text(text)
    return path


def test_made_up_variant_loads(tmp_path):
    spec = specmod.load(made_up(tmp_path, "cs0p7"), ROOT)
    assert spec.variant == "cs0p7"
    assert spec.values == specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT).values


@pytest.mark.parametrize("name, variant", [("cs0p7", "cs1p0"), ("cs1p0", "cs0p7"), ("cs1p0", "CS1P0")])
def test_variant_other_than_the_file_is_refused(tmp_path, name, variant):
    with pytest.raises(SpecError, match=re.escape(f"field 'variant' = {variant!r} differs from the file's "
                                                  f"name {name!r}")):
        specmod.load(made_up(tmp_path, name, variant), ROOT)


@pytest.mark.parametrize("name", ["cs 1p0", "cs1p0:a", "-cs1p0", "cs/1p0", "cs1.0"])
def test_variant_that_is_not_a_name_is_refused(tmp_path, name):
    path = made_up(tmp_path, "cs1p0", name)
    with pytest.raises(SpecError, match=re.escape(f"field 'variant' = {name!r} is not a name")):
        specmod.load(path, ROOT)


# ------------------------------------------------------------------------------
# missing, garbled and out-of-range fields
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("field", [
    "cells", "variant", "limits", "cs.value_pf", "levels.vret_v", "timing.blank_ns",
    "track.tau_ns", "read.s4_share", "switches.max_fingers", "timing.gate_edge_ps",
])
def test_missing_field_is_named(spec_case, field):
    with pytest.raises(SpecError, match=re.escape(f"'{field}' is missing")):
        specmod.load(spec_case(field, None))


@pytest.mark.parametrize("field, value, message", [
    ("cs.value_pf", "1 pF", "is not a number"),
    ("track.rout_ohm", True, "is not a number"),
    ("cells", 16.0, "is not a whole number"),
    ("switches.max_fingers", "8", "is not a whole number"),
    ("variant", "cs2p0", "differs from the file's name 'cs1p0'"),
    ("limits", 3, "is not a name"),
])
def test_garbled_value_is_named(spec_case, field, value, message):
    with pytest.raises(SpecError, match=re.escape(f"'{field}'") + ".*" + message):
        specmod.load(spec_case(field, value))


def test_nan_is_not_a_number(spec_case):
    with pytest.raises(SpecError, match="'track.margin' = nan is not a number"):
        specmod.load(spec_case(raw=(r"^margin = .*$", "margin = nan")))


def test_garbled_toml_fails(cases_dir):
    with pytest.raises(SpecError, match="garbled.toml"):
        specmod.load(cases_dir / "specs" / "garbled.toml", ROOT)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpecError, match="is missing"):
        specmod.load(tmp_path / "cs1p0.toml")


def test_unknown_field_fails(spec_case):
    with pytest.raises(SpecError, match="unknown field 'track.tau_us'"):
        specmod.load(spec_case("track.tau_us", 1.0))


@pytest.mark.parametrize("field, value", [
    ("cs.unit_um", 1.135), ("cs.unit_um", 75.005), ("switches.l_um", 0.125),
    ("switches.max_finger_um", 10.005), ("switches.max_fingers", 33), ("cells", 0),
    ("track.s2_share", 0.995), ("timing.gate_edge_ps", 0.999), ("levels.vret_v", 1.201),
])
def test_value_just_outside_its_range_fails(spec_case, field, value):
    with pytest.raises(SpecError, match=re.escape(f"'{field}'") + ".* is outside"):
        specmod.load(spec_case(field, value))


@pytest.mark.parametrize("field, value", [("cs.unit_um", 1.14), ("cs.unit_um", 75.0), ("switches.max_fingers", 32)])
def test_value_at_its_bound_loads(spec_case, field, value):
    assert specmod.load(spec_case(field, value))[field] == value


def test_size_off_the_grid_fails(spec_case):
    with pytest.raises(SpecError, match="off the 0.005 um grid"):
        specmod.load(spec_case("cs.unit_um", 9.102))


def test_output_range_above_the_supply_fails(spec_case):
    # VOUT = VIN + VCMR - VRET tops out at 1.201 V
    with pytest.raises(SpecError, match="above VDD"):
        specmod.load(spec_case("levels.vcmr_v", 0.951))
    assert specmod.load(spec_case("levels.vcmr_v", 0.95)).vout_range[1] == pytest.approx(1.2)


def test_blanking_must_fill_the_period(spec_case):
    with pytest.raises(SpecError, match="'timing.blank_ns'"):
        specmod.load(spec_case("timing.blank_ns", 2.5))


# ------------------------------------------------------------------------------
# write amplifier and return-bus follower
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("variant", VARIANTS)
def test_committed_blocks_hold_their_fields(variant):
    spec = specmod.load(ROOT / "specs" / f"{variant}.toml", ROOT)
    for block in ("write_amp", "ret_buf", "buses"):
        assert set(spec.block(block)) == {field.split(".", 1)[1] for field in specmod.FIELDS
                                          if field.startswith(f"{block}.")}, block


def test_reference_blocks_load():
    spec = specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)
    assert spec.block("write_amp") == {"supply_ua": 250, "max_fingers": 40, "max_finger_um": 10,
                                       "pm_deg": 60, "settle_margin": 2}
    assert spec.block("ret_buf") == {"supply_ua": 180, "max_fingers": 20, "max_finger_um": 10, "pm_deg": 45,
                                     "vret_mv": 5, "settle_share": 0.5}
    assert spec.block("buses") == {"write_pf": 0.1, "write_ohm": 100, "return_pf": 0.1, "return_ohm": 100}


@pytest.mark.parametrize("field", [
    "write_amp.supply_ua", "write_amp.max_fingers", "write_amp.settle_margin",
    "ret_buf.supply_ua", "ret_buf.max_fingers", "ret_buf.max_finger_um", "ret_buf.pm_deg",
    "ret_buf.vret_mv", "ret_buf.settle_share",
    "buses.write_pf", "buses.write_ohm", "buses.return_pf", "buses.return_ohm",
])
def test_missing_block_field_is_named(spec_case, field):
    with pytest.raises(SpecError, match=re.escape(f"'{field}' is missing")):
        specmod.load(spec_case(field, None))


@pytest.mark.parametrize("field, value, message", [
    ("write_amp.supply_ua", "250 uA", "is not a number"),
    ("write_amp.settle_margin", True, "is not a number"),
    ("write_amp.max_fingers", 2.5, "is not a whole number"),
    ("buses.write_pf", -0.1, "is outside 0 to 10 pF"),
    ("buses.write_ohm", "100 ohm", "is not a number"),
    ("buses.return_pf", True, "is not a number"),
    ("write_amp.max_finger_um", 5.002, "is off the 0.005 um grid"),
    ("ret_buf.supply_ua", "180 uA", "is not a number"),
    ("ret_buf.pm_deg", True, "is not a number"),
    ("ret_buf.vret_mv", [5], "is not a number"),
    ("ret_buf.max_fingers", 20.0, "is not a whole number"),
    ("ret_buf.max_finger_um", 5.002, "is off the 0.005 um grid"),
])
def test_garbled_block_value_is_named(spec_case, field, value, message):
    with pytest.raises(SpecError, match=re.escape(f"'{field}'") + ".*" + re.escape(message)):
        specmod.load(spec_case(field, value))


@pytest.mark.parametrize("key, field", [("supply_ua", "write_amp.supply_ua"), ("vret_mv", "ret_buf.vret_mv"),
                                        ("settle_share", "ret_buf.settle_share")])
def test_nan_budget_is_not_a_number(spec_case, key, field):
    with pytest.raises(SpecError, match=re.escape(f"'{field}' = nan is not a number")):
        specmod.load(spec_case(raw=(rf"^{key} = .*$", f"{key} = nan")))


@pytest.mark.parametrize("field, value, message", [
    ("write_amp.supply_ua", 2000.5, "is outside 1 to 2000 uA"),
    ("write_amp.max_fingers", 1001, "is outside 1 to 1000"),
    ("write_amp.max_finger_um", 10.005, "is outside 0.3 to 10 um"),
    ("write_amp.pm_deg", 90.5, "is outside 0 to 90 deg"),
    ("write_amp.settle_margin", 0.99, "is outside 1 to 20"),
    ("ret_buf.supply_ua", 0.99, "is outside 1 to 2000 uA"),
    ("ret_buf.supply_ua", 2000.5, "is outside 1 to 2000 uA"),
    ("ret_buf.max_fingers", 0, "is outside 1 to 1000"),
    ("ret_buf.max_fingers", 1001, "is outside 1 to 1000"),
    ("ret_buf.max_finger_um", 0.295, "is outside 0.3 to 10 um"),
    ("ret_buf.max_finger_um", 10.005, "is outside 0.3 to 10 um"),
    ("ret_buf.pm_deg", -0.5, "is outside 0 to 90 deg"),
    ("ret_buf.pm_deg", 90.5, "is outside 0 to 90 deg"),
    ("ret_buf.vret_mv", 0.009, "is outside 0.01 to 100 mV"),
    ("ret_buf.vret_mv", 100.5, "is outside 0.01 to 100 mV"),
    ("ret_buf.settle_share", 0.009, "is outside 0.01 to 1"),
    ("ret_buf.settle_share", 1.01, "is outside 0.01 to 1"),
    ("buses.return_pf", -0.01, "is outside 0 to 10 pF"),
    ("buses.return_pf", 10.05, "is outside 0 to 10 pF"),
    ("buses.write_ohm", 0.0, "is outside 0.01 to 10000 ohm"),
    ("buses.return_ohm", 10000.5, "is outside 0.01 to 10000 ohm"),
])
def test_budget_just_outside_its_range_fails(spec_case, field, value, message):
    with pytest.raises(SpecError, match=re.escape(f"'{field}'") + ".*" + re.escape(message)):
        specmod.load(spec_case(field, value))


@pytest.mark.parametrize("field, value", [
    ("write_amp.max_fingers", 1000), ("write_amp.settle_margin", 1.0), ("write_amp.max_finger_um", 0.3),
    ("ret_buf.supply_ua", 1.0), ("ret_buf.max_fingers", 1000), ("ret_buf.max_finger_um", 0.3),
    ("ret_buf.pm_deg", 90.0), ("ret_buf.vret_mv", 0.01), ("ret_buf.settle_share", 1.0),
    ("buses.return_pf", 0.0), ("buses.write_pf", 10.0), ("buses.write_ohm", 0.01), ("buses.return_ohm", 1e4),
])
def test_block_value_at_its_bound_loads(spec_case, field, value):
    assert specmod.load(spec_case(field, value))[field] == value


@pytest.mark.parametrize("field, value, what", [
    ("write_amp.itail_ua", 150, "a current"),
    ("write_amp.iref_ua", 10, "a current"),
    ("write_amp.cc_pf", 0.8, "a capacitance"),
    ("write_amp.pair", {"gm_id": 25.9, "l_um": 0.26}, "a gm/ID"),
    ("write_amp.out_n", {"l_um": 0.18}, "an L"),
    ("ret_buf.iref_ua", 10, "a current"),
    ("ret_buf.itail_ua", 150, "a current"),
    ("ret_buf.icasc_ua", 40, "a current"),
    ("ret_buf.iq_ua", 150, "a current"),
    ("ret_buf.cc_pf", 0.8, "a capacitance"),
    ("ret_buf.decoupling_pf", 0.0, "a capacitance"),
    ("ret_buf.mirror_p", {"gm_id": 12.0, "l_um": 0.5}, "a gm/ID"),
    ("ret_buf.shift_n", {"l_um": 0.26}, "an L"),
])
def test_searched_block_field_is_refused(spec_case, field, value, what):
    named = field if not isinstance(value, dict) else f"{field}.{min(value)}"
    with pytest.raises(SpecError, match=re.escape(f"field '{named}' names {what} of a device role") + ".*remove it"):
        specmod.load(spec_case(field, value))


@pytest.mark.parametrize("field, moved", [("write_amp.wiring_pf", "buses.write_pf"),
                                          ("ret_buf.wiring_pf", "buses.return_pf")])
def test_wiring_of_a_block_names_its_section(spec_case, field, moved):
    with pytest.raises(SpecError, match=re.escape(f"field '{field}' is now '{moved}'")):
        specmod.load(spec_case(field, 0.1))


@pytest.mark.parametrize("field", ["write_amp.slew_ns", "ret_buf.slew_ns", "ret_buf.tau_ns", "buses.read_pf"])
def test_other_leftover_block_field_is_unknown(spec_case, field):
    with pytest.raises(SpecError, match=re.escape(f"unknown field '{field}'")):
        specmod.load(spec_case(field, 3.0))


def test_role_without_its_table_fails(spec_case):
    with pytest.raises(SpecError, match="unknown field 'ret_buf.pair'"):
        specmod.load(spec_case("ret_buf.pair", 25.9))


# ------------------------------------------------------------------------------
# limits file
# ------------------------------------------------------------------------------
def test_missing_limits_file_fails(spec_case, tmp_path):
    with pytest.raises(SpecError, match="limits file .* is missing"):
        specmod.load(spec_case("limits", str(tmp_path / "absent.toml")))


def test_limits_corner_without_its_parameters_fails(spec_case, tmp_path):
    text = (ROOT / "signoff" / "sca_channel.limits.toml").read_text()
    broken = tmp_path / "broken.limits.toml"
    broken.write_text(text.replace("track_ns = 23, ", "", 1))
    with pytest.raises(SpecError, match="track_ns"):
        specmod.load(spec_case("limits", str(broken)))


# ------------------------------------------------------------------------------
# bounds of the limits file
# ------------------------------------------------------------------------------
def test_row_bound_is_read_from_the_limits_file():
    spec = specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)
    assert spec.limit("write_settle") == 0.5
    assert spec.limit("inl") == 0.2


def test_unknown_row_fails():
    spec = specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)
    with pytest.raises(SpecError, match="no \\[\\[spec\\]\\] row settle"):
        spec.limit("settle")


@pytest.mark.parametrize("row", ['max = "half"', "max = 0.5\nmin = 0.1", ""])
def test_garbled_row_bound_fails(tmp_path, spec_case, row):
    limits = tmp_path / "limits.toml"
    text = (ROOT / "signoff" / "sca_channel.limits.toml").read_text()
    limits.write_text(text.replace('figure = "write.settle_error_mv"\nmax    = 0.5',
                                   f'figure = "write.settle_error_mv"\n{row}'))
    spec = specmod.load(spec_case(raw=(r"^limits = .*$", f'limits = "{limits}"')))
    with pytest.raises(SpecError, match="write_settle"):
        spec.limit("write_settle")


# ------------------------------------------------------------------------------
# the range study
# ------------------------------------------------------------------------------
def test_floor_moves_vcmr_with_it():
    spec = specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)
    moved = spec.with_floor(0.10)
    assert moved.vin_range == pytest.approx((0.10, 0.60))
    assert moved["levels.vcmr_v"] == pytest.approx(moved["levels.vret_v"] + 0.20 - 0.10)
    assert moved.vout_range[0] == pytest.approx(spec.vout_range[0])
    assert spec.vin_range[0] == pytest.approx(0.05)


@pytest.mark.parametrize("floor, message", [(0.71, "above VDD"), (-0.01, "outside"), (float("nan"), "not a number")])
def test_floor_out_of_range_fails(floor, message):
    spec = specmod.load(ROOT / "specs" / "cs1p0.toml", ROOT)
    with pytest.raises(specmod.SpecError, match=message):
        spec.with_floor(floor)
