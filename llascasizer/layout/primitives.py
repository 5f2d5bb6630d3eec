# ------------------------------------------------------------------------------
# primitives.py: MOS finger, MIM unit, via stack and guard ring
# ------------------------------------------------------------------------------
import math
from dataclasses import dataclass

import klayout.db as db

# drawing grid and database unit
DBU_UM = 0.001
GRID = 5


class PrimitiveError(Exception):
    pass


def nm(value_um):
    """Micrometres to database units, refused when off the 5 nm grid."""
    value = round(value_um / DBU_UM)
    if abs(value - value_um / DBU_UM) > 1e-6 or value % GRID:
        raise PrimitiveError(f"{value_um} um is off the {GRID} nm grid")
    return value


def snap_down(value):
    return (int(value) // GRID) * GRID


# ------------------------------------------------------------------------------
# design rules used by the primitives, in nm
# ------------------------------------------------------------------------------
CONT        = 160   # Cnt.a
CONT_SPACE  = 180   # Cnt.b
CONT_ACTIV  = 70    # Cnt.c
CONT_GATE   = 110   # Cnt.f
GATE_EXT    = 180   # Gat.c
L_MIN       = 130   # Gat.a
FINGER_MIN  = 300   # one contact with its Activ enclosure
PSD_X       = 180   # pSD.c, from the Activ edge across the fingers
PSD_Y       = 300   # pSD over the gate ends
NWELL_ENC   = 310   # NW.c
TAP_PSD     = 30    # pSD.c1
TAP_SPACE   = 200   # tap contact pitch spacing, Cnt.b1 for long rows
VIA         = 190   # V1.a, Vn.a
VIA_SPACE   = 220   # V1.b, Vn.b
VIA_SPACE_ARRAY = 290  # V1.b1, Vn.b1 in arrays above 3 x 3
VIA_ENC     = 50    # V1.c1, Vn.c1 on every side
TOPVIA      = 420   # TV1.a
TOPVIA_SPACE = 420  # TV1.b
TOPVIA_M5   = 100   # TV1.c
TOPVIA_TM1  = 420   # TV1.d
TM1_MIN     = 1640  # TM1.a
VMIM        = 420
VMIM_SPACE  = 840
VMIM_ENC    = 360   # MIM.d
VMIM_TM1    = 420
MIM_M5      = 600   # MIM.c
MIM_MIN     = 1140  # MIM.a
MIM_MAX     = 75000 # MIM.g, 5625 um2 for a square unit

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS = ("Via1", "Via2", "Via3", "Via4", "TopVia1")


class Layers:
    """Layer indices of one layout, from the kit's layer numbers."""

    def __init__(self, layout, kit):
        self.layout = layout
        self.kit = kit
        self._cache = {}

    def __getitem__(self, name):
        if "." not in name:
            name = f"{name}.drawing"
        if name not in self._cache:
            layer, datatype = self.kit.layer(name)
            self._cache[name] = self.layout.layer(layer, datatype)
        return self._cache[name]


def _array(start, stop, size, space, centred=True):
    """Positions of equal cuts of one size between two edges."""
    span = stop - start
    count = (span + space) // (size + space)
    if count < 1:
        return []
    if count == 1:
        return [start + snap_down((span - size) / 2)] if centred else [start]
    # spread the slack evenly, each cut on the grid
    return [start + snap_down(index * (span - size) / (count - 1)) for index in range(count)]


def _fresh_cell(layout, name):
    """An empty cell of that name, cleared when it exists already."""
    if layout.has_cell(name):
        cell = layout.cell(name)
        cell.clear()
        return cell
    return layout.create_cell(name)


def _cuts(shapes, layer, box, size, space, array_space=None):
    xs = _array(box.left, box.right, size, space)
    ys = _array(box.bottom, box.top, size, space)
    if array_space and len(xs) > 3 and len(ys) > 3:
        xs = _array(box.left, box.right, size, array_space)
        ys = _array(box.bottom, box.top, size, array_space)
    for x in xs:
        for y in ys:
            shapes(layer).insert(db.Box(x, y, x + size, y + size))


# ------------------------------------------------------------------------------
# MOS finger
# ------------------------------------------------------------------------------
@dataclass
class MosPorts:
    """Boxes of the source/drain columns and gates, in the cell's nm."""
    columns: list
    gates: list
    activ: db.Box


def mos(layout, kit, kind, w_finger_um, l_um, fingers, name=None):
    """Fingers of one nmos or pmos, source and drain alternating."""
    if kind not in ("nmos", "pmos"):
        raise PrimitiveError(f"MOS kind '{kind}' is neither nmos nor pmos")
    width, length = nm(w_finger_um), nm(l_um)
    if width < FINGER_MIN:
        raise PrimitiveError(f"finger width {w_finger_um} um is below {FINGER_MIN / 1000} um")
    if length < L_MIN:
        raise PrimitiveError(f"gate length {l_um} um is below {L_MIN / 1000} um")
    if not isinstance(fingers, int) or fingers < 1:
        raise PrimitiveError(f"finger count {fingers!r} is not a whole number of at least 1")

    layers = Layers(layout, kit)
    name = name or f"{kind}_w{width}_l{length}_f{fingers}"
    cell = _fresh_cell(layout, name)
    shapes = cell.shapes
    pitch = CONT + 2 * CONT_GATE + length

    # diffusion, contacts and first metal
    activ = db.Box(0, 0, fingers * pitch + CONT + 2 * CONT_ACTIV, width)
    shapes(layers["Activ"]).insert(activ)
    columns = []
    for index in range(fingers + 1):
        left = CONT_ACTIV + index * pitch
        column = db.Box(left, 0, left + CONT, width)
        columns.append(column)
        shapes(layers["Metal1"]).insert(column)
        inner = db.Box(left, CONT_ACTIV, left + CONT, width - CONT_ACTIV)
        for y in _array(inner.bottom, inner.top, CONT, CONT_SPACE):
            shapes(layers["Cont"]).insert(db.Box(left, y, left + CONT, y + CONT))

    # gates
    gates = []
    for index in range(fingers):
        left = CONT_ACTIV + CONT + CONT_GATE + index * pitch
        gate = db.Box(left, -GATE_EXT, left + length, width + GATE_EXT)
        gates.append(gate)
        shapes(layers["GatPoly"]).insert(gate)

    # implant and well
    if kind == "pmos":
        shapes(layers["pSD"]).insert(activ.enlarged(PSD_X, PSD_Y))
        shapes(layers["NWell"]).insert(activ.enlarged(NWELL_ENC, NWELL_ENC))
    return cell, MosPorts(columns, gates, activ)


# ------------------------------------------------------------------------------
# MIM unit
# ------------------------------------------------------------------------------
def cmim(layout, kit, w_um, l_um, name=None):
    """One cap_cmim: MIM on a Metal5 plate, Vmim to a TopMetal1 plate."""
    width, length = nm(w_um), nm(l_um)
    for side in (width, length):
        if not MIM_MIN <= side <= MIM_MAX:
            raise PrimitiveError(f"MIM side {side / 1000} um is outside {MIM_MIN / 1000} to {MIM_MAX / 1000} um")

    layers = Layers(layout, kit)
    name = name or f"cmim_w{width}_l{length}"
    cell = _fresh_cell(layout, name)
    shapes = cell.shapes

    mim = db.Box(0, 0, width, length)
    shapes(layers["MIM"]).insert(mim)
    shapes(layers["Metal5"]).insert(mim.enlarged(MIM_M5, MIM_M5))

    # via field centred on the MIM
    inner = mim.enlarged(-VMIM_ENC, -VMIM_ENC)
    xs = _centred(inner.left, inner.right, VMIM, VMIM_SPACE)
    ys = _centred(inner.bottom, inner.top, VMIM, VMIM_SPACE)
    for x in xs:
        for y in ys:
            shapes(layers["Vmim"]).insert(db.Box(x, y, x + VMIM, y + VMIM))
    field = db.Box(xs[0], ys[0], xs[-1] + VMIM, ys[-1] + VMIM)
    shapes(layers["TopMetal1"]).insert(field.enlarged(VMIM_TM1, VMIM_TM1))
    return cell


def _centred(start, stop, size, space):
    """Cuts at their minimum pitch, centred between two edges."""
    count = max(1, (stop - start + space) // (size + space))
    span = count * size + (count - 1) * space
    first = start + snap_down((stop - start - span) / 2)
    return [first + index * (size + space) for index in range(count)]


# ------------------------------------------------------------------------------
# via stack
# ------------------------------------------------------------------------------
def via_stack(layout, kit, bottom, top, w_um, h_um, name=None):
    """Metal plates from one metal to another, with every via between."""
    if bottom not in METALS or top not in METALS:
        raise PrimitiveError(f"via stack {bottom} to {top}: unknown metal")
    low, high = METALS.index(bottom), METALS.index(top)
    if high <= low:
        raise PrimitiveError(f"via stack {bottom} to {top} does not go up")
    width, height = nm(w_um), nm(h_um)

    # smallest plate that holds one cut on every level
    for level in range(low, high):
        if VIAS[level] == "TopVia1":
            need = max(TOPVIA + 2 * TOPVIA_TM1, TM1_MIN)
        else:
            need = VIA + 2 * VIA_ENC
        if min(width, height) < need:
            raise PrimitiveError(
                f"via stack {w_um} um x {h_um} um is too small for {VIAS[level]} (needs {need / 1000} um)")

    layers = Layers(layout, kit)
    name = name or f"via_{bottom}_{top}_w{width}_h{height}"
    cell = _fresh_cell(layout, name)
    shapes = cell.shapes
    plate = db.Box(0, 0, width, height)
    for level in range(low, high + 1):
        shapes(layers[METALS[level]]).insert(plate)
    for level in range(low, high):
        if VIAS[level] == "TopVia1":
            field = plate.enlarged(-TOPVIA_TM1, -TOPVIA_TM1)
            _cuts(shapes, layers["TopVia1"], field, TOPVIA, TOPVIA_SPACE)
        else:
            field = plate.enlarged(-VIA_ENC, -VIA_ENC)
            _cuts(shapes, layers[VIAS[level]], field, VIA, VIA_SPACE, VIA_SPACE_ARRAY)
    return cell


# ------------------------------------------------------------------------------
# guard ring
# ------------------------------------------------------------------------------
RING_MIN = 300


def guard_ring(layout, kit, kind, inner, width_um=0.3, name=None):
    """Closed tap ring around a box: p+ in the substrate or n+ in a well.

    inner is the box in nm that the ring's Activ encloses. An n ring also
    draws the NWell over the ring and everything inside it.
    """
    if kind not in ("p", "n"):
        raise PrimitiveError(f"guard ring kind '{kind}' is neither p nor n")
    width = nm(width_um)
    if width < RING_MIN:
        raise PrimitiveError(f"guard ring width {width_um} um is below {RING_MIN / 1000} um")
    if inner.width() < width or inner.height() < width:
        raise PrimitiveError("guard ring inner box is smaller than the ring width")

    layers = Layers(layout, kit)
    name = name or f"ring_{kind}_{inner.left}_{inner.bottom}_{inner.right}_{inner.top}_w{width}"
    cell = _fresh_cell(layout, name)
    shapes = cell.shapes

    outer = inner.enlarged(width, width)
    ring = db.Region(outer) - db.Region(inner)
    shapes(layers["Activ"]).insert(ring)
    shapes(layers["Metal1"]).insert(ring)
    if kind == "p":
        shapes(layers["pSD"]).insert(db.Region(outer.enlarged(TAP_PSD, TAP_PSD)) - db.Region(inner.enlarged(-TAP_PSD, -TAP_PSD)))
    else:
        shapes(layers["NWell"]).insert(outer.enlarged(NWELL_ENC, NWELL_ENC))

    # one row of contacts along each side, corners included in the bottom and top rows
    margin = (width - CONT) // 2
    margin -= margin % GRID
    rows = (
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom + CONT_SPACE, inner.left, inner.top - CONT_SPACE),
        db.Box(inner.right, inner.bottom + CONT_SPACE, outer.right, inner.top - CONT_SPACE),
    )
    for row in rows:
        field = row.enlarged(-margin, -margin)
        for x in _array(field.left, field.right, CONT, TAP_SPACE):
            for y in _array(field.bottom, field.top, CONT, TAP_SPACE):
                shapes(layers["Cont"]).insert(db.Box(x, y, x + CONT, y + CONT))
    return cell, outer
