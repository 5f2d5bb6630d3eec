# ------------------------------------------------------------------------------
# test_sizes.py: loaders of the hand sizes and of sizes.json
# ------------------------------------------------------------------------------
import json
import math
import re
import shutil
import tomllib

import pytest

from llascasizer import sizes as sizemod
from llascasizer import spec as specmod

from conftest import edited

SizeError = sizemod.SizeError

# the hand sizes of specs/hand/, and every variant of specs/ as make builds it
HAND = sorted(path.stem for path in sizemod.SIZES_DIR.glob("*.toml"))
VARIANTS = specmod.variants(sizemod.ROOT / "specs")

MOS_FIELDS = ("w_finger_um", "fingers", "l_um")


# ------------------------------------------------------------------------------
# committed sizes
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("variant", HAND)
def test_committed_sizes_load(variant):
    data = tomllib.loads((sizemod.SIZES_DIR / f"{variant}.toml").read_text())
    cell = sizemod.load(variant)

    assert cell.variant == variant
    assert cell.units == data["cs"]["units"]
    assert cell.unit_um == pytest.approx(data["cs"]["unit_um"])
    assert set(cell.switches) == set(sizemod.SWITCHES)
    for name, kinds in sizemod.SWITCHES.items():
        assert set(cell.switches[name]) == set(kinds)
        for kind in kinds:
            mos = cell.switches[name][kind]
            table = data[name][kind]
            assert mos.kind == kind
            assert mos.fingers == table["fingers"]
            assert mos.w_finger_um == pytest.approx(table["w_finger_um"])
            assert mos.l_um == pytest.approx(table["l_um"])
            assert mos.w_um == pytest.approx(table["w_finger_um"] * table["fingers"])


def test_variant_units():
    assert sizemod.load("cs1p0").units == 8
    assert sizemod.load("cs0p5").units == 4
    assert sizemod.load("cs1p0").unit_um == pytest.approx(9.1)


def test_written_copy_loads(sizes_case):
    assert sizemod.read("cs1p0", sizes_case()) == sizemod.load("cs1p0")


# ------------------------------------------------------------------------------
# missing and garbled input
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("field", [
    "cs.units", "cs.unit_um",
    "s1.nmos.w_finger_um", "s1.pmos.fingers", "s2.nmos.l_um",
    "s3.pmos.w_finger_um", "s4.nmos.fingers",
])
def test_missing_size_is_named(sizes_case, field):
    key = field.split(".")[-1]
    with pytest.raises(SizeError, match=f"'{key}' is missing"):
        sizemod.read("cs1p0", sizes_case(field, None))


@pytest.mark.parametrize("field, table", [
    ("cs", r"\[cs\]"), ("s2", r"\[s2\]"), ("s4", r"\[s4\]"),
    ("s1.pmos", r"s1\.pmos"), ("s3.nmos", r"s3\.nmos"),
])
def test_missing_table_is_named(sizes_case, field, table):
    with pytest.raises(SizeError, match=table):
        sizemod.read("cs1p0", sizes_case(field, None))


@pytest.mark.parametrize("field, value", [
    ("s1.nmos.w_finger_um", "4.0"),
    ("s1.nmos.w_finger_um", True),
    ("s2.nmos.l_um", math.inf),
    ("s3.pmos.l_um", "0.13u"),
    ("s1.nmos.fingers", 6.0),
    ("s1.nmos.fingers", True),
    ("s4.nmos.fingers", "2"),
    ("cs.units", 8.0),
    ("cs.units", False),
    ("cs.unit_um", "9.1"),
    ("cs.unit_um", math.inf),
    ("cs.unit_um", -math.inf),
])
def test_garbled_size_is_named(sizes_case, field, value):
    key = field.split(".")[-1]
    with pytest.raises(SizeError, match=f"'{key}'"):
        sizemod.read("cs1p0", sizes_case(field, value))


def test_garbled_toml_fails(tmp_path, cases_dir):
    shutil.copyfile(cases_dir / "garbled.toml", tmp_path / "cs1p0.toml")
    with pytest.raises(SizeError, match="cs1p0.toml"):
        sizemod.load("cs1p0", tmp_path)


def test_missing_file_names_variant(tmp_path):
    with pytest.raises(SizeError, match="'cs1p0'"):
        sizemod.load("cs1p0", tmp_path)


# ------------------------------------------------------------------------------
# bounds: just past each one fails, the bound itself passes
# ------------------------------------------------------------------------------
BOUNDS = [
    # field                 past      at
    ("s1.nmos.w_finger_um", 0.295,    0.30),
    ("s3.pmos.w_finger_um", 0.295,    0.30),
    ("s2.nmos.l_um",        0.125,    0.13),
    ("s1.pmos.l_um",        0.125,    0.13),
    ("s4.nmos.fingers",     0,        1),
    ("s1.pmos.fingers",     -1,       1),
    ("cs.units",            0,        1),
    ("cs.unit_um",          1.135,    1.14),
    ("cs.unit_um",          75.005,   75.0),
]


@pytest.mark.parametrize("field, past, at", BOUNDS)
def test_past_bound_fails(sizes_case, field, past, at):
    key = field.split(".")[-1]
    with pytest.raises(SizeError, match=key):
        sizemod.read("cs1p0", sizes_case(field, past))


@pytest.mark.parametrize("field, past, at", BOUNDS)
def test_at_bound_passes(sizes_case, field, past, at):
    cell = sizemod.read("cs1p0", sizes_case(field, at))
    *path, key = field.split(".")
    item = cell if path == ["cs"] else cell.switches[path[0]][path[1]]
    assert getattr(item, key) == pytest.approx(at)


# off-grid values sit above every minimum, so only the grid can refuse them
@pytest.mark.parametrize("field, value", [
    ("s1.nmos.w_finger_um", 4.1234),
    ("s2.nmos.l_um", 0.1334),
    ("cs.unit_um", 9.1234),
    ("s3.pmos.w_finger_um", 2.0025),
])
def test_off_grid_fails(sizes_case, field, value):
    key = field.split(".")[-1]
    with pytest.raises(SizeError, match=f"'{key}'.*grid"):
        sizemod.read("cs1p0", sizes_case(field, value))


@pytest.mark.parametrize("field, value", [
    ("s1.nmos.w_finger_um", 4.125),
    ("s2.nmos.l_um", 0.135),
    ("cs.unit_um", 9.125),
])
def test_on_grid_passes(sizes_case, field, value):
    sizemod.read("cs1p0", sizes_case(field, value))


# ------------------------------------------------------------------------------
# sizes.json: read_json, and read of either kind of file
# ------------------------------------------------------------------------------
def test_json_case_loads(cases_dir):
    cell, predicted = sizemod.read_json(cases_dir / "sizes" / "cs1p0.json", "cs1p0")
    assert cell == sizemod.load("cs1p0")
    assert predicted == {"tau_ns": 0.94}


def test_json_written_reads_back(tmp_path):
    cell = sizemod.load("cs0p5")
    path = sizemod.write_json(sizemod.json_path("cs0p5", tmp_path), cell, "tests", {"a": 1.5})
    assert path == tmp_path / "cs0p5" / "sizes.json"
    assert sizemod.read_json(path) == (cell, {"a": 1.5})
    assert sizemod.read("cs0p5", build=tmp_path) == cell


def test_read_takes_json_or_toml(cases_dir):
    assert sizemod.read("cs1p0", cases_dir / "sizes" / "cs1p0.json") == sizemod.load("cs1p0")
    assert sizemod.read("cs1p0", sizemod.SIZES_DIR / "cs1p0.toml") == sizemod.load("cs1p0")


def test_json_missing_file_names_command(tmp_path):
    with pytest.raises(SizeError, match=r"cs1p0/sizes\.json is missing; run 'llascasizer size"):
        sizemod.read("cs1p0", build=tmp_path)


@pytest.mark.parametrize("name, message", [
    ("garbled.json", r"garbled\.json: Expecting"),
    ("format2.json", r"format2\.json is not a sizes file of format 1"),
    ("wrong_variant.json", r"wrong_variant\.json holds the variant 'cs0p5', not 'cs1p0'"),
    ("no_cell.json", r"no_cell\.json lacks its 'cell'"),
    ("no_predicted.json", r"no_predicted\.json lacks its 'predicted'"),
    ("no_units.json", r"no_units\.json\.cs: size 'units' is missing"),
    ("no_fingers.json", r"no_fingers\.json\.s3\.pmos: size 'fingers' is missing"),
])
def test_bad_json_is_named(cases_dir, name, message):
    path = cases_dir / "sizes" / name
    with pytest.raises(SizeError, match=message):
        sizemod.read_json(path, "cs1p0")
    with pytest.raises(SizeError, match=message):
        sizemod.read("cs1p0", path)


def test_json_not_an_object_fails(tmp_path):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps([1, 2]))
    with pytest.raises(SizeError, match="not a sizes file"):
        sizemod.read_json(path)


# ------------------------------------------------------------------------------
# write_amp and ret_buf in sizes.json
# ------------------------------------------------------------------------------
BLOCK_CASE = "cs1p0_blocks.json"
AMPLIFIERS = ("write_amp", "ret_buf")


@pytest.fixture
def block_case(tmp_path, cases_dir):
    """Path of a copy of the block case with one dotted field set, or removed by None."""
    def write(field=None, value=None):
        data = json.loads((cases_dir / "sizes" / BLOCK_CASE).read_text())
        if field:
            data = edited(data, field, value)
        path = tmp_path / "sizes.json"
        path.write_text(json.dumps(data))
        return path
    return write


# block, topology, cc_pf, device count and one device of the block case
CASE_BLOCKS = {
    "write_amp": ("A", 0.8, 29, {"name": "MON", "kind": "nmos", "role": "out_n", "drain": "OUT", "gate": "GN",
                                 "source": "VSS", "bulk": "VSS", "branch": "quiescent", "w_um": 23.7,
                                 "l_um": 0.18, "fingers": 3}),
    "ret_buf":   ("S", 0.1, 14, {"name": "MF", "kind": "nmos", "role": "follower", "drain": "VDD", "gate": "VG",
                                 "source": "OUT", "bulk": "VSS", "branch": "quiescent", "w_um": 27.2,
                                 "l_um": 0.8, "fingers": 4}),
}


@pytest.mark.parametrize("name", AMPLIFIERS)
def test_block_case_loads(cases_dir, name):
    topology, cc_pf, count, device = CASE_BLOCKS[name]
    block = sizemod.read_block(cases_dir / "sizes" / BLOCK_CASE, name, "cs1p0")
    assert block["topology"] == topology
    assert block["cc_pf"] == cc_pf
    assert len(block["devices"]) == count
    assert block["devices"][device["name"]] == device


def test_follower_case_holds_its_capacitors(cases_dir):
    block = sizemod.read_block(cases_dir / "sizes" / BLOCK_CASE, "ret_buf", "cs1p0")
    assert block["caps_pf"] == {"cg": 0.0, "cd": 0.5}


@pytest.mark.parametrize("variant", VARIANTS)
def test_blocks_of_build_load(variant):
    from llascasizer import topology
    path = sizemod.json_path(variant, sizemod.ROOT / "build")
    write = sizemod.read_block(path, "write_amp", variant)
    assert len(write["devices"]) == len(topology.CANDIDATES[write["topology"]].devices)
    ret = sizemod.read_block(path, "ret_buf", variant)
    assert ret.get("topology") == topology.FOLLOWER.name
    assert len(ret["devices"]) == len(topology.FOLLOWER.devices)


def test_sizes_without_blocks_fail(cases_dir):
    with pytest.raises(SizeError, match=r"cs1p0\.json holds no sizes of write_amp; run 'llascasizer size"):
        sizemod.read_block(cases_dir / "sizes" / "cs1p0.json", "write_amp", "cs1p0")


@pytest.mark.parametrize("field, value, message", [
    ("blocks.ret_buf", None, "holds no sizes of ret_buf"),
    ("blocks.ret_buf", [], "holds no sizes of ret_buf"),
    ("blocks.ret_buf.devices", None, r"blocks\.ret_buf: no devices"),
    ("blocks.ret_buf.devices", {}, r"blocks\.ret_buf: no devices"),
    ("blocks.ret_buf.cc_pf", None, "size 'cc_pf' is missing"),
    ("blocks.ret_buf.cc_pf", "0.8", "size 'cc_pf' = '0.8' is not a number"),
    ("blocks.ret_buf.topology", "D", "topology 'D' is not one of A, B, C, S"),
    ("blocks.ret_buf.topology", None, "topology None is not one of A, B, C, S"),
    ("blocks.ret_buf.caps_pf", None, r"blocks\.ret_buf: caps_pf is missing"),
    ("blocks.ret_buf.caps_pf", [0.0, 0.5], r"blocks\.ret_buf: caps_pf is missing"),
    ("blocks.ret_buf.caps_pf.cd", None, "size 'cd' is missing"),
    ("blocks.ret_buf.caps_pf.cg", "0.5", "size 'cg' = '0.5' is not a number"),
    ("blocks.ret_buf.caps_pf.cd", 100.5, "cd = 100.5 is outside 0 to 100 pF"),
    ("blocks.ret_buf.caps_pf.cg", -0.01, "cg = -0.01 is outside 0 to 100 pF"),
    ("blocks.ret_buf.currents_ua.gate", None, "size 'gate' is missing"),
    ("blocks.ret_buf.currents_ua.gate", 0.0, "gate is not positive"),
    ("variant", "cs0p5", "holds the variant 'cs0p5', not 'cs1p0'"),
])
def test_bad_block_is_named(block_case, field, value, message):
    with pytest.raises(SizeError, match=message):
        sizemod.read_block(block_case(field, value), "ret_buf", "cs1p0")


@pytest.mark.parametrize("key", ["kind", "gate", "bulk", "branch", "w_um", "l_um", "fingers"])
def test_missing_device_field_is_named(block_case, key):
    with pytest.raises(SizeError, match=rf"blocks\.write_amp\.M4B: .*'{key}' is missing"):
        sizemod.read_block(block_case(f"blocks.write_amp.devices.M4B.{key}", None), "write_amp", "cs1p0")


@pytest.mark.parametrize("key, value, message", [
    ("w_um", "32.2", "'w_um' = '32.2' is not a number"),
    ("w_um", True, "'w_um' = True is not a number"),
    ("l_um", math.nan, "'l_um' = nan is not a number"),
    ("fingers", 4.0, "'fingers' = 4.0 is not a whole number"),
    ("fingers", "4", "'fingers' = '4' is not a whole number"),
    ("drain", "", "'drain' is missing or not a name"),
    ("source", 3, "'source' is missing or not a name"),
    ("kind", "nfet", "kind 'nfet' is not nmos or pmos"),
    ("w_um", 32.21, "'w_um per finger' = 8.0525 um is off the 0.005 um grid"),
])
def test_garbled_device_field_is_named(block_case, key, value, message):
    with pytest.raises(SizeError, match=r"blocks\.write_amp\.M4B: .*" + re.escape(message)):
        sizemod.read_block(block_case(f"blocks.write_amp.devices.M4B.{key}", value), "write_amp", "cs1p0")


def test_device_that_is_not_a_table_fails(block_case):
    with pytest.raises(SizeError, match=r"blocks\.write_amp\.MON: not a table"):
        sizemod.read_block(block_case("blocks.write_amp.devices.MON", 23.7), "write_amp", "cs1p0")


# M4B has four fingers
@pytest.mark.parametrize("key, past, at", [("w_um", 1.18, 1.2), ("l_um", 0.125, 0.13), ("fingers", 0, 1)])
def test_device_past_its_drawn_limit_fails(block_case, key, past, at):
    field = f"blocks.write_amp.devices.M4B.{key}"
    with pytest.raises(SizeError, match=r"blocks\.write_amp\.M4B: .* is below the drawn limits"):
        sizemod.read_block(block_case(field, past), "write_amp", "cs1p0")
    assert sizemod.read_block(block_case(field, at), "write_amp", "cs1p0")["devices"]["M4B"][key] == at
