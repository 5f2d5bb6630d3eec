# ------------------------------------------------------------------------------
# sca_cell.py: layout of the storage cell
# ------------------------------------------------------------------------------
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit as kitmod
from .. import sizes as sizemod
from . import primitives as prim

# ------------------------------------------------------------------------------
# floorplan, in nm
# ------------------------------------------------------------------------------
DEVICE_GAP   = 2500   # Activ to Activ in one row
WELL_GAP     = 6000   # nmos Activ to pmos Activ, across the well ring
RING_MARGIN  = 600    # drawn shapes to the inner edge of a ring
RING_WIDTH   = 0.36   # um, Activ width of both rings
GATE_BAR     = (-540, -180)
GATE_CONT_X  = (-620, -460)
GATE_CONT_Y  = (-440, -280)
GATE_PAD_X   = (-800, -410)
GATE_PAD_Y   = (-490, -230)
A_BAR        = (-1240, -900)
B_BAR_GAP    = 600    # Activ top to the bar of the cap-side columns
BAR          = 340
BAR_MIN_LEN  = 600
DROP         = 300    # Metal2 drop to a track
TRACK        = 400
TRACK_PITCH  = 900
TRACK_TOP    = -1800
STACK_TM1    = 1640
ARRAY_GAP    = 1100   # REF stack top to the array's Metal5 plate
UNIT_GAP     = 1200   # MIM to MIM, so that the Metal5 plates abut

PORTS = ("WB", "RET", "RO", "RB", "P1", "P1B", "P2", "P3", "P3B", "P4", "VDD", "VSS")

# switch, kind, bus net (A columns), plate net (B columns), gate net
SWITCHES = (
    ("s2", "nmos", "RET", "REF", "P2"),
    ("s4", "nmos", "RB",  "REF", "P4"),
    ("s3", "nmos", "RO",  "SIG", "P3"),
    ("s1", "nmos", "WB",  "SIG", "P1"),
    ("s1", "pmos", "WB",  "SIG", "P1B"),
    ("s3", "pmos", "RO",  "SIG", "P3B"),
)
TRACKS = ("WB", "RO", "RET", "RB", "P1", "P1B", "P2", "P3", "P3B", "P4")


@dataclass
class Placed:
    name: str
    kind: str
    bus: str
    plate: str
    gate: str
    x: int
    ports: prim.MosPorts

    def box(self, local):
        return local.moved(self.x, 0)


def _via(shapes, layers, name, x_centre, y_centre):
    half = prim.VIA // 2
    shapes(layers[name]).insert(db.Box(x_centre - half, y_centre - half, x_centre - half + prim.VIA, y_centre - half + prim.VIA))


class CellBuilder:
    def __init__(self, cell_sizes, kit):
        self.sizes = cell_sizes
        self.kit = kit
        self.layout = db.Layout()
        self.layout.dbu = prim.DBU_UM
        self.layers = prim.Layers(self.layout, kit)
        self.top = self.layout.create_cell("sca_cell")
        self.shapes = self.top.shapes
        self.tracks = {}

    def place(self, cell, x, y):
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(x, y)))

    def rect(self, layer, box):
        self.shapes(self.layers[layer]).insert(box)

    # --------------------------------------------------------------------------
    # switches
    # --------------------------------------------------------------------------
    def switches(self):
        placed = []
        x = 0
        previous = None
        for switch, kind, bus, plate, gate in SWITCHES:
            mos = self.sizes.switches[switch][kind]
            if previous is not None:
                x += WELL_GAP if previous != kind else DEVICE_GAP
            cell, ports = prim.mos(self.layout, self.kit, kind, mos.w_finger_um, mos.l_um, mos.fingers,
                                   name=f"{switch}_{kind}")
            self.place(cell, x, 0)
            placed.append(Placed(f"{switch}_{kind}", kind, bus, plate, gate, x, ports))
            x += ports.activ.right
            previous = kind
        self.placed = placed
        return placed

    def wire_switch(self, device):
        ports = device.ports
        width = ports.activ.top
        columns = [device.box(column) for column in ports.columns]
        bus_columns, plate_columns = columns[0::2], columns[1::2]

        # gate bar and contact
        first, last = device.box(ports.gates[0]), device.box(ports.gates[-1])
        self.rect("GatPoly", db.Box(device.x + GATE_PAD_X[0] + 110, GATE_BAR[0], last.right, GATE_BAR[1]))
        self.rect("Cont", db.Box(device.x + GATE_CONT_X[0], GATE_CONT_Y[0], device.x + GATE_CONT_X[1], GATE_CONT_Y[1]))
        pad = db.Box(device.x + GATE_PAD_X[0], GATE_PAD_Y[0], device.x + GATE_PAD_X[1], GATE_PAD_Y[1])
        self.rect("Metal1", pad)
        self.drop(device.gate, pad.center().x, pad.center().y, pad.top + 15)

        # bus columns down to their bar
        for column in bus_columns:
            self.rect("Metal1", db.Box(column.left, A_BAR[0], column.right, 0))
        left = bus_columns[0].left
        right = max(bus_columns[-1].right, left + BAR_MIN_LEN)
        bar = db.Box(left, A_BAR[0], right, A_BAR[1])
        self.rect("Metal1", bar)
        self.drop(device.bus, left + DROP // 2 + 50, bar.center().y, bar.top)

        # plate columns up to their bar
        top = width + B_BAR_GAP
        for column in plate_columns:
            self.rect("Metal1", db.Box(column.left, width, column.right, top + BAR))
        left = plate_columns[0].left
        right = max(plate_columns[-1].right, left + BAR_MIN_LEN)
        bar = db.Box(left, top, right, top + BAR)
        self.rect("Metal1", bar)
        return bar

    def drop(self, net, x_centre, y_via, y_top):
        """Via1 at a Metal1 pad, then Metal2 down to the net's Metal3 track."""
        index = TRACKS.index(net)
        track_top = TRACK_TOP - index * TRACK_PITCH
        track_bottom = track_top - TRACK
        _via(self.shapes, self.layers, "Via1", x_centre, y_via)
        self.rect("Metal2", db.Box(x_centre - DROP // 2, track_bottom, x_centre + DROP // 2, y_top))
        _via(self.shapes, self.layers, "Via2", x_centre, track_top - TRACK // 2)
        span = self.tracks.setdefault(net, [x_centre, x_centre])
        span[0] = min(span[0], x_centre)
        span[1] = max(span[1], x_centre)

    def draw_tracks(self):
        for index, net in enumerate(TRACKS):
            if net not in self.tracks:
                continue
            left, right = self.tracks[net]
            top = TRACK_TOP - index * TRACK_PITCH
            box = db.Box(left - DROP, top - TRACK, right + DROP, top)
            self.rect("Metal3", box)
            self.pin("Metal3", net, box)

    def pin(self, metal, net, box):
        self.rect(f"{metal}.pin", box)
        self.shapes(self.layers[f"{metal}.pin"]).insert(db.Text(net, db.Trans(box.center().x, box.center().y)))

    # --------------------------------------------------------------------------
    # plates
    # --------------------------------------------------------------------------
    def plate_stacks(self, bars):
        sig, ref = [], []
        for device, bar in zip(self.placed, bars):
            if device.plate == "SIG":
                stack = prim.via_stack(self.layout, self.kit, "Metal1", "Metal5",
                                       bar.width() / 1000, bar.height() / 1000, name=f"sig_{device.name}")
                self.place(stack, bar.left, bar.bottom)
                sig.append(bar)
            else:
                size = STACK_TM1 / 1000
                stack = prim.via_stack(self.layout, self.kit, "Metal1", "TopMetal1", size, size,
                                       name="ref_stack")
                self.place(stack, bar.left, bar.bottom)
                ref.append(db.Box(bar.left, bar.bottom, bar.left + STACK_TM1, bar.bottom + STACK_TM1))
        return sig, ref

    def array(self, sig, ref):
        units = self.sizes.units
        columns = 2 if units > 1 else 1
        rows = -(-units // columns)
        side = prim.nm(self.sizes.unit_um)
        pitch = side + UNIT_GAP
        unit = prim.cmim(self.layout, self.kit, self.sizes.unit_um, self.sizes.unit_um, name="cs_unit")

        bottom = max(box.top for box in ref + sig) + ARRAY_GAP + prim.MIM_M5
        left = min(device.x for device in self.placed) + GATE_PAD_X[0] + prim.MIM_M5
        mims = []
        for index in range(units):
            column, row = index % columns, index // columns
            x, y = left + column * pitch, bottom + row * pitch
            self.place(unit, x, y)
            mims.append(db.Box(x, y, x + side, y + side))
        field = db.Box(mims[0].left, mims[0].bottom, max(m.right for m in mims), max(m.top for m in mims))

        # signal plate on Metal5, reference plate on TopMetal1
        m5 = db.Region(field.enlarged(prim.MIM_M5, prim.MIM_M5))
        for bar in sig:
            m5.insert(db.Box(bar.left, bar.bottom, bar.right, field.bottom))
        m5.insert(db.Box(min(bar.left for bar in sig), field.bottom - prim.MIM_M5,
                         max(bar.right for bar in sig), field.bottom))
        self.shapes(self.layers["Metal5"]).insert(m5.merged())

        # one TopMetal1 plate over every unit, because the gaps between units are below TM1.b
        plate = unit.bbox_per_layer(self.layers["TopMetal1"])
        plate = db.Box(field.left + plate.left, field.bottom + plate.bottom,
                       field.right - (side - plate.right), field.top - (side - plate.top))
        tm1 = db.Region(plate)
        for box in ref:
            tm1.insert(db.Box(box.left, box.bottom, box.right, plate.bottom + STACK_TM1))
        self.shapes(self.layers["TopMetal1"]).insert(tm1.merged())
        return field

    # --------------------------------------------------------------------------
    # rings
    # --------------------------------------------------------------------------
    def rings(self):
        pmos = [d for d in self.placed if d.kind == "pmos"]
        left = min(d.x for d in pmos) + GATE_PAD_X[0] - RING_MARGIN
        right = max(d.x + max(d.ports.activ.right, d.ports.columns[1].left + BAR_MIN_LEN) for d in pmos) + RING_MARGIN
        bottom = A_BAR[0] - RING_MARGIN
        top = max(d.ports.activ.top for d in pmos) + B_BAR_GAP + BAR + RING_MARGIN
        well_inner = db.Box(left, bottom, right, top)
        ring, well_outer = prim.guard_ring(self.layout, self.kit, "n", well_inner, RING_WIDTH, name="well_ring")
        self.place(ring, 0, 0)
        self.pin("Metal1", "VDD", db.Box(well_outer.left, well_outer.bottom, well_outer.right, well_inner.bottom))

        extent = self.top.bbox()
        extent = extent + well_outer.enlarged(prim.NWELL_ENC, prim.NWELL_ENC)
        inner = extent.enlarged(RING_MARGIN, RING_MARGIN)
        ring, outer = prim.guard_ring(self.layout, self.kit, "p", inner, RING_WIDTH, name="substrate_ring")
        self.place(ring, 0, 0)
        self.pin("Metal1", "VSS", db.Box(outer.left, outer.bottom, outer.right, inner.bottom))
        self.rect("prBoundary", outer.enlarged(prim.TAP_PSD, prim.TAP_PSD))

    def build(self):
        self.switches()
        bars = [self.wire_switch(device) for device in self.placed]
        self.draw_tracks()
        sig, ref = self.plate_stacks(bars)
        self.array(sig, ref)
        self.rings()
        return self.layout


def build(cell_sizes, kit):
    return CellBuilder(cell_sizes, kit).build()


def write(variant, out_dir, kit=None, sizes_path=None):
    """Layout of one variant from a sizes.json or a hand TOML file.

    Without sizes_path the sizes come from build/VARIANT/sizes.json.
    """
    kit = kit or kitmod.load()
    cell_sizes = sizemod.read(variant, sizes_path)
    layout = build(cell_sizes, kit)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    path = out_dir / "sca_cell.gds"
    layout.write(str(path))
    return path
