# ------------------------------------------------------------------------------
# test_primitives.py: layout primitives against the kit PCells and rules
# ------------------------------------------------------------------------------
import json
import os
import shutil
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from llascasizer.layout import primitives as prim

PrimitiveError = prim.PrimitiveError
DUMP_SCRIPT = Path(__file__).resolve().parent / "pcell_dump.py"


# ------------------------------------------------------------------------------
# cases compared with the kit PCells
# ------------------------------------------------------------------------------
# kind, w_finger_um, l_um, fingers
MOS_CASES = [
    ("nmos", 2.5, 0.13, 1),
    ("nmos", 2.0, 0.20, 4),
    ("nmos", 4.0, 0.13, 6),
    ("nmos", 0.3, 0.13, 1),
    ("pmos", 4.0, 0.13, 2),
    ("pmos", 2.5, 0.20, 3),
    ("pmos", 2.0, 0.13, 2),
    ("pmos", 0.35, 0.13, 1),
    ("nmos", 1.0, 0.50, 2),
]

# w_um, l_um
CMIM_CASES = [
    (9.1, 9.1),
    (5.0, 3.0),
    (3.0, 5.0),
    (1.14, 1.14),
    (20.0, 12.5),
    (2.0, 40.0),
    (75.0, 75.0),
]

# Only the layers that define the device are compared. The PCell also draws
# HeatTrans, TEXT, Substrate and pin shapes, which the primitives leave out.
MOS_LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "pSD", "NWell")
CMIM_LAYERS = ("MIM", "Metal5", "Vmim", "TopMetal1")


def um_text(value):
    return f"{round(value, 4):g}u"


def mos_name(kind, w_finger, length, fingers):
    return f"{kind}_w{round(w_finger * 1000)}_l{round(length * 1000)}_f{fingers}"


def cmim_name(width, length):
    return f"cmim_w{round(width * 1000)}_l{round(length * 1000)}"


def pcell_specs():
    specs = {}
    for kind, w_finger, length, fingers in MOS_CASES:
        # the PCell w is the total width of all fingers
        specs[mos_name(kind, w_finger, length, fingers)] = {
            "device": kind,
            "params": {"w": um_text(w_finger * fingers), "l": um_text(length), "ng": str(fingers)},
        }
    for width, length in CMIM_CASES:
        specs[cmim_name(width, length)] = {
            "device": "cmim",
            "params": {"w": um_text(width), "l": um_text(length)},
        }
    return specs


@pytest.fixture(scope="module")
def pcells(kit, tmp_path_factory):
    """Layout read back from one klayout run over every case."""
    klayout = shutil.which("klayout")
    if klayout is None:
        pytest.fail("klayout is not on PATH, so the PCell comparison cannot run")

    folder = tmp_path_factory.mktemp("pcells")
    specs = pcell_specs()
    (folder / "specs.json").write_text(json.dumps(specs, indent=1))
    out = folder / "pcells.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(kit.klayout_path))
    run = subprocess.run(
        [klayout, "-zz", "-r", str(DUMP_SCRIPT), "-rd", f"out={out}", "-rd", f"specs={folder / 'specs.json'}"],
        env=env, cwd=folder, capture_output=True, text=True, timeout=300)
    if run.returncode != 0 or not out.is_file():
        pytest.fail(f"pcell_dump exited {run.returncode}:\n{run.stdout}\n{run.stderr}")

    layout = db.Layout()
    layout.read(str(out))
    assert layout.dbu == pytest.approx(prim.DBU_UM)
    return layout


def region(layout, cell, number):
    index = layout.find_layer(*number)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index)).merged()


def compare(kit, pcells, name, build, layers, anchor):
    """XOR per layer of a primitive and the PCell, aligned on one layer."""
    if not pcells.has_cell(name):
        pytest.fail(f"cell {name} is missing from the PCell GDS")
    reference = pcells.cell(name)

    layout = db.Layout()
    layout.dbu = prim.DBU_UM
    cell = build(layout)

    # The origin is only a convention, so the primitive is moved onto the
    # PCell's anchor corner before the XOR.
    ours = {layer: region(layout, cell, kit.layer(f"{layer}.drawing")) for layer in layers}
    theirs = {layer: region(pcells, reference, kit.layer(f"{layer}.drawing")) for layer in layers}
    assert not theirs[anchor].is_empty(), f"{name}: the PCell has no {anchor}"
    assert not ours[anchor].is_empty(), f"{name}: the primitive has no {anchor}"
    shift = theirs[anchor].bbox().p1 - ours[anchor].bbox().p1

    misses = []
    for layer in layers:
        difference = ours[layer].moved(shift) ^ theirs[layer]
        if not difference.is_empty():
            misses.append(f"{layer}: {difference.area() / 1e6:.4f} um2 differ within {difference.bbox()}"
                          f" (primitive {ours[layer].count()} shapes, PCell {theirs[layer].count()})")
    assert not misses, f"{name} differs from the PCell:\n" + "\n".join(misses)


@pytest.mark.parametrize("kind, w_finger, length, fingers", [
    pytest.param(*case, id=mos_name(*case)) for case in MOS_CASES])
def test_mos_matches_pcell(kit, pcells, kind, w_finger, length, fingers):
    def build(layout):
        return prim.mos(layout, kit, kind, w_finger, length, fingers)[0]
    compare(kit, pcells, mos_name(kind, w_finger, length, fingers), build, MOS_LAYERS, "Activ")


@pytest.mark.parametrize("width, length", CMIM_CASES, ids=[cmim_name(*case) for case in CMIM_CASES])
def test_cmim_matches_pcell(kit, pcells, width, length):
    def build(layout):
        return prim.cmim(layout, kit, width, length)
    compare(kit, pcells, cmim_name(width, length), build, CMIM_LAYERS, "MIM")


def test_every_case_is_in_the_gds(pcells):
    names = {cell.name for cell in pcells.each_cell()}
    assert set(pcell_specs()) <= names


# ------------------------------------------------------------------------------
# rules the primitives enforce
# ------------------------------------------------------------------------------
@pytest.fixture
def layout():
    layout = db.Layout()
    layout.dbu = prim.DBU_UM
    return layout


@pytest.mark.parametrize("w_finger, length, fingers, message", [
    (0.295, 0.13, 1, "finger width"),
    (0.30, 0.125, 1, "gate length"),
    (0.30, 0.13, 0, "finger count"),
    (0.30, 0.13, -2, "finger count"),
    (0.30, 0.13, 2.0, "finger count"),
    (0.1234, 0.13, 1, "grid"),
    (0.30, 0.1234, 1, "grid"),
    (2.0025, 0.13, 1, "grid"),
])
def test_mos_past_rule_fails(layout, kit, w_finger, length, fingers, message):
    with pytest.raises(PrimitiveError, match=message):
        prim.mos(layout, kit, "nmos", w_finger, length, fingers)


def test_mos_at_rules_passes(layout, kit):
    for kind in ("nmos", "pmos"):
        cell, ports = prim.mos(layout, kit, kind, 0.30, 0.13, 1)
        assert len(ports.gates) == 1 and len(ports.columns) == 2


def test_mos_unknown_kind_fails(layout, kit):
    with pytest.raises(PrimitiveError, match="xmos"):
        prim.mos(layout, kit, "xmos", 1.0, 0.13, 1)


@pytest.mark.parametrize("width, length, message", [
    (1.135, 5.0, "MIM side"),
    (5.0, 1.135, "MIM side"),
    (75.005, 5.0, "MIM side"),
    (5.0, 75.005, "MIM side"),
    (9.1234, 9.1, "grid"),
])
def test_cmim_past_rule_fails(layout, kit, width, length, message):
    with pytest.raises(PrimitiveError, match=message):
        prim.cmim(layout, kit, width, length)


@pytest.mark.parametrize("width, length", [(1.14, 1.14), (75.0, 75.0), (1.14, 75.0)])
def test_cmim_at_rule_passes(layout, kit, width, length):
    cell = prim.cmim(layout, kit, width, length)
    assert not region(layout, cell, kit.layer("Vmim.drawing")).is_empty()


@pytest.mark.parametrize("bottom, top, width, height", [
    ("Metal1", "Metal2", 0.285, 0.29),
    ("Metal1", "Metal2", 0.29, 0.285),
    ("Metal1", "Metal5", 0.285, 2.0),
    ("Metal4", "TopMetal1", 1.635, 1.64),
    ("Metal4", "TopMetal1", 1.64, 1.635),
    ("Metal5", "TopMetal1", 1.635, 3.0),
])
def test_via_stack_too_small_fails(layout, kit, bottom, top, width, height):
    with pytest.raises(PrimitiveError, match="too small"):
        prim.via_stack(layout, kit, bottom, top, width, height)


@pytest.mark.parametrize("bottom, top, width, height", [
    ("Metal1", "Metal2", 0.29, 0.29),
    ("Metal4", "TopMetal1", 1.64, 1.64),
])
def test_via_stack_at_rule_passes(layout, kit, bottom, top, width, height):
    prim.via_stack(layout, kit, bottom, top, width, height)


@pytest.mark.parametrize("bottom, top, message", [
    ("Metal2", "Metal1", "does not go up"),
    ("Metal3", "Metal3", "does not go up"),
    ("TopMetal1", "Metal5", "does not go up"),
    ("Metal1", "Metal9", "unknown metal"),
    ("Poly", "Metal2", "unknown metal"),
])
def test_via_stack_direction_fails(layout, kit, bottom, top, message):
    with pytest.raises(PrimitiveError, match=message):
        prim.via_stack(layout, kit, bottom, top, 2.0, 2.0)


def test_via_stack_off_grid_fails(layout, kit):
    with pytest.raises(PrimitiveError, match="grid"):
        prim.via_stack(layout, kit, "Metal1", "Metal2", 0.1234, 0.5)


INNER = db.Box(0, 0, 5000, 3000)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_past_width_fails(layout, kit, kind):
    with pytest.raises(PrimitiveError, match="width"):
        prim.guard_ring(layout, kit, kind, INNER, 0.295)


@pytest.mark.parametrize("kind", ["p", "n"])
def test_guard_ring_at_width_passes(layout, kit, kind):
    cell, outer = prim.guard_ring(layout, kit, kind, INNER, 0.30)
    assert outer == INNER.enlarged(300, 300)


@pytest.mark.parametrize("width_um, inner, kind, message", [
    (0.1234, INNER, "p", "grid"),
    (0.30, INNER, "x", "neither"),
    (0.50, db.Box(0, 0, 400, 3000), "p", "smaller"),
])
def test_guard_ring_bad_input_fails(layout, kit, width_um, inner, kind, message):
    with pytest.raises(PrimitiveError, match=message):
        prim.guard_ring(layout, kit, kind, inner, width_um)


# ------------------------------------------------------------------------------
# via stack geometry
# ------------------------------------------------------------------------------
# via: lower metal, upper metal, cut size, space, enclosure below, above (nm)
VIA_RULES = {
    "Via1":    ("Metal1", "Metal2", 190, 220, 50, 50),
    "Via2":    ("Metal2", "Metal3", 190, 220, 50, 50),
    "Via3":    ("Metal3", "Metal4", 190, 220, 50, 50),
    "Via4":    ("Metal4", "Metal5", 190, 220, 50, 50),
    "TopVia1": ("Metal5", "TopMetal1", 420, 420, 100, 420),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")


@pytest.mark.parametrize("bottom, top, width, height", [
    ("Metal1", "Metal2", 0.29, 0.29),
    ("Metal1", "Metal2", 1.5, 0.40),
    ("Metal1", "Metal5", 2.0, 1.0),
    ("Metal2", "TopMetal1", 3.0, 2.2),
    ("Metal4", "TopMetal1", 1.64, 1.64),
    ("Metal5", "TopMetal1", 5.0, 5.0),
])
def test_via_stack_geometry(layout, kit, bottom, top, width, height):
    cell = prim.via_stack(layout, kit, bottom, top, width, height)
    used = METALS[METALS.index(bottom):METALS.index(top) + 1]
    plates = {metal: region(layout, cell, kit.layer(f"{metal}.drawing")) for metal in METALS}
    for metal in METALS:
        assert plates[metal].is_empty() == (metal not in used), metal

    for via, (lower, upper, size, space, below, above) in VIA_RULES.items():
        cuts = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer(f"{via}.drawing"))))
        if lower not in used or upper not in used:
            assert cuts.is_empty(), f"{via} drawn outside the stack"
            continue
        assert not cuts.is_empty(), f"no {via} in the stack"
        for cut in cuts.each():
            box = cut.bbox()
            assert cut.is_box() and box.width() == size and box.height() == size, f"{via} {box}"
        assert cuts.merged().count() == cuts.count(), f"{via} cuts overlap"
        assert cuts.space_check(space).is_empty(), f"{via} closer than {space} nm"

        # every cut inside every plate of the stack, with the enclosure of its own two metals
        for metal in used:
            enclosure = below if metal == lower else above if metal == upper else 0
            outside = cuts.sized(enclosure) - plates[metal]
            assert outside.is_empty(), f"{via} not enclosed by {enclosure} nm in {metal}: {outside.bbox()}"


# ------------------------------------------------------------------------------
# guard ring geometry
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("kind", ["p", "n"])
@pytest.mark.parametrize("width_um, inner", [
    (0.30, INNER),
    (0.50, INNER),
    (0.30, db.Box(-2000, 1000, 10000, 1600)),
    (0.45, db.Box(0, 0, 12345, 20000)),
])
def test_guard_ring_geometry(layout, kit, kind, width_um, inner):
    cell, outer = prim.guard_ring(layout, kit, kind, inner, width_um)
    activ = region(layout, cell, kit.layer("Activ.drawing"))
    metal = region(layout, cell, kit.layer("Metal1.drawing"))
    cont = db.Region(cell.begin_shapes_rec(layout.layer(*kit.layer("Cont.drawing"))))

    # one closed ring with the inner box as its hole
    polygons = list(activ.each())
    assert len(polygons) == 1, f"Activ is {len(polygons)} polygons"
    ring = polygons[0]
    assert ring.holes() == 1
    assert db.Polygon(list(ring.each_point_hull())).bbox() == outer
    assert db.Polygon(list(ring.each_point_hole(0))).bbox() == inner
    assert (activ ^ (db.Region(outer) - db.Region(inner))).is_empty()

    # contacts on the ring only, enclosed by Activ and Metal1
    assert not cont.is_empty()
    assert (cont.sized(70) - activ).is_empty(), "Cont outside the ring or closer than 70 nm to its edge"
    assert (cont - metal).is_empty(), "Cont outside Metal1"
    assert cont.space_check(180).is_empty(), "Cont closer than 180 nm"
    for side in (db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
                 db.Box(outer.left, inner.top, outer.right, outer.top),
                 db.Box(outer.left, inner.bottom, inner.left, inner.top),
                 db.Box(inner.right, inner.bottom, outer.right, inner.top)):
        if max(side.width(), side.height()) >= 1000:
            assert not (cont & db.Region(side)).is_empty(), f"no contact on the side {side}"

    # implant or well over the whole ring
    if kind == "p":
        assert (activ - region(layout, cell, kit.layer("pSD.drawing"))).is_empty()
    else:
        well = region(layout, cell, kit.layer("NWell.drawing"))
        assert (db.Region(outer) - well).is_empty()
