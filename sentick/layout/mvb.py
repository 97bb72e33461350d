import json
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from sentick.cells import MVB_PORTS, mvb_devices  # noqa: E402

LIBRARY = "SG13_dev"
GRID = 0.005

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Via1": (19, 0),
    "Via2": (29, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Via3": (49, 0),
    "Metal4": (50, 0),
    "Via4": (66, 0),
    "Metal5": (67, 0),
    "TopVia1": (125, 0),
    "TopMetal1": (126, 0),
}
PIN, TEXT = 2, 25
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
CUTS = ("Via1", "Via2", "Via3", "Via4")

# RULES AND PITCHES (um)
CUT = 0.19
CUT_PAD = 0.29  # 0.05 enclosure on every side
STACK_PAD = 0.40  # Metal2 to Metal4 minimum area 0.144 um2
TRACK_W = 0.30
TRACK_PITCH = 0.55
TRUNK_W = 0.30
TRUNK_PITCH = 0.60
FINGER_GAP = 0.34  # Activ to Activ inside a row
GATE_LINE_W = 0.20
TOPVIA = 0.42
TOPMETAL_PAD = 1.64
M5_PAD = 0.80
MIM_M5_MARGIN = 0.6  # the cmim PCell's Metal5 beyond MIM
CLEAR = 0.40  # row edge to first track, last track to next row
RING_L = 0.78
RING_MARGIN = 1.0
NTAP_SIDE = 1.0  # nBuLay of ntap1 at least 1 um wide (NBL.a)


def snap(value):
    return round(round(value / GRID) * GRID, 3)


def um(value):
    text = f"{snap(value):.3f}".rstrip("0").rstrip(".")
    return f"{text}u"


class Builder:
    def __init__(self, name="mvb"):
        self.layout = db.Layout()
        self.layout.technology_name = "sg13g2"
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self._variants = {}

    def layer(self, name, datatype=None):
        number, drawing = LAYERS[name]
        if datatype is None:
            return self.index[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2, datatype=None):
        rect = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.top.shapes(self.layer(name, datatype)).insert(rect)
        return rect

    def square(self, name, x, y, side):
        return self.box(name, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pcell(self, kind, **params):
        key = (kind, tuple(sorted(params.items())))
        if key not in self._variants:
            cell = self.layout.create_cell(kind, LIBRARY, {k: str(v) for k, v in params.items()})
            if cell is None:
                raise RuntimeError(
                    f"PCell {kind} of library {LIBRARY} not found: run klayout with "
                    "KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout in its environment")
            self._variants[key] = cell
        return self._variants[key]

    def place(self, cell, x, y):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))

    def boxes(self, cell, name):
        found = []
        it = cell.begin_shapes_rec(self.index[name])
        while not it.at_end():
            shape = it.shape()
            if shape.is_box() or shape.is_polygon() or shape.is_path():
                found.append(shape.dpolygon.transformed(it.dtrans()).bbox())
            it.next()
        return found

    def extent(self, cell, name):
        return cell.dbbox_per_layer(self.index[name])

    # VIAS
    def via(self, lower, x, y):
        """Cut from METALS[lower] to METALS[lower + 1] with landing pads on both."""
        for metal in (METALS[lower], METALS[lower + 1]):
            side = CUT_PAD if metal in ("Metal1",) else STACK_PAD
            self.square(metal, x, y, side)
        self.square(CUTS[lower], x, y, CUT)

    def stack(self, x, y, bottom, top):
        for lower in range(METALS.index(bottom), METALS.index(top)):
            self.via(lower, x, y)

    def label(self, name, metal, rect):
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, PIN)).insert(rect)
        text = db.DText(name, db.DTrans(rect.center().x, rect.center().y))
        self.top.shapes(self.layout.layer(number, TEXT)).insert(text)


class Item:
    """One PCell in a row, with its terminals relative to the row origin."""

    def __init__(self, builder, kind, w, l, nets, name):
        self.name = name
        self.kind = kind
        self.nets = nets  # (left, gate, right) for MOS, (tap net,) for a tap
        if kind in ("nmos", "pmos"):
            self.cell = builder.pcell(kind, w=um(w), l=um(l), ng="1")
            stripes = sorted(builder.boxes(self.cell, "Metal1"), key=lambda b: b.left)
            if len(stripes) < 2:
                raise RuntimeError(f"{name}: PCell drew no source and drain contacts (w={w}, l={l})")
            self.left, self.right = stripes[0], stripes[-1]
            self.gate = builder.extent(self.cell, "GatPoly")
        else:
            self.cell = builder.pcell(kind, w=um(w), l=um(l))
            self.left = self.right = builder.extent(self.cell, "Metal1")
            self.gate = None
        self.activ = builder.extent(self.cell, "Activ")
        self.width = self.activ.width()
        self.x = 0.0

    def sd_terminals(self):
        if self.gate is None:
            return [(self.x + self.left.center().x, self.left.top, self.nets[0], self.left.width())]
        return [(self.x + self.left.center().x, self.left.top, self.nets[0], self.left.width()),
                (self.x + self.right.center().x, self.right.top, self.nets[2], self.right.width())]

    def gate_terminal(self):
        if self.gate is None:
            return None
        return (self.x + self.gate.center().x, self.gate, self.nets[1])


class Row:
    def __init__(self, items, gap=FINGER_GAP):
        self.items = items
        x = 0.0
        for item in items:
            item.x = snap(x - item.activ.left)
            x = item.x + item.activ.right + gap
        self.width = snap(x - gap)
        self.top = max(item.activ.top for item in items)
        self.x0 = 0.0
        self.y0 = 0.0

    def gate_nets(self):
        return _ordered(t[2] for t in (i.gate_terminal() for i in self.items) if t)

    def sd_nets(self):
        return _ordered(t[2] for i in self.items for t in i.sd_terminals())


def _ordered(nets):
    seen = []
    for net in nets:
        if net not in seen:
            seen.append(net)
    return seen


# GATE CONTACT
# Contact pad below the Activ, kept 0.2 um off it so that the pad's Metal1
# clears the source and drain stripes of short-channel fingers.
GATE_CONT_TOP = -0.26
GATE_BOTTOM = -0.49


def gate_contact(builder, x, gate, y0):
    """Poly contact under the gate at x; returns the y of the Metal1 pad's bottom."""
    cont_top = y0 + GATE_CONT_TOP
    half = max(gate.width(), 0.30) / 2
    builder.box("GatPoly", x - half, y0 + GATE_BOTTOM, x + half, cont_top + 0.07)
    builder.box("GatPoly", x - gate.width() / 2, cont_top, x + gate.width() / 2, y0 + gate.bottom + 0.02)
    builder.box("Cont", x - 0.08, cont_top - 0.16, x + 0.08, cont_top)
    builder.box("Metal1", x - 0.15, cont_top - 0.21, x + 0.15, cont_top + 0.05)
    return cont_top - 0.21


class Cell:
    def __init__(self, design):
        self.b = Builder("mvb")
        self.devices = {d.name: d for d in mvb_devices(design)}
        self.tracks = {}  # net: [(y, x1, x2)]
        self.trunk_points = {}  # net: [y]

    # DEVICES
    def fingers(self, name, kind=None):
        device = self.devices[name]
        w = snap(device.w_um / device.ng)
        if abs(w * device.ng - device.w_um) > 1e-6:
            raise ValueError(f"{name}: w={device.w_um} um does not split into {device.ng} fingers on the {GRID} um grid")
        if w < 0.3 and abs(round(w / 0.01) * 0.01 - w) > 1e-6:
            raise ValueError(f"{name}: finger width {w} um under 0.3 um must be a multiple of 10 nm")
        return w, snap(device.l_um), device.ng

    def finger(self, name, index):
        device = self.devices[name]
        w, l, _ = self.fingers(name)
        d, g, s = device.nets[:3]
        return Item(self.b, device.type, w, l, (s, g, d), f"{name}.{index}")

    def dummy(self, name, rail):
        device = self.devices[name]
        w, l, _ = self.fingers(name)
        return Item(self.b, device.type, w, l, (rail, rail, rail), f"{name}.dummy")

    def pair(self, first, second, rail):
        """Common-centroid row ABBA... of two devices of equal size, a dummy at each end."""
        if self.fingers(first) != self.fingers(second):
            raise ValueError(f"{first} and {second} differ in size and cannot share a row")
        ng = self.fingers(first)[2]
        order = [(first if k % 4 in (0, 3) else second) for k in range(2 * ng)]
        count = {first: 0, second: 0}
        items = [self.dummy(first, rail)]
        for name in order:
            items.append(self.finger(name, count[name]))
            count[name] += 1
        items.append(self.dummy(first, rail))
        return Row(items)

    def single(self, *names):
        items = []
        for name in names:
            for k in range(self.fingers(name)[2]):
                items.append(self.finger(name, k))
        return Row(items)

    # ROUTING
    def add_track(self, net, y, xs):
        self.tracks.setdefault(net, []).append((y, min(xs), max(xs)))

    def channel(self, y, groups):
        """Tracks from y up, one group of nets after the other; returns ([{net: y}], y above the last)."""
        placed = []
        for nets in groups:
            ys = {}
            for net in nets:
                ys[net] = snap(y + TRACK_W / 2)
                y += TRACK_PITCH
            placed.append(ys)
        return placed, snap(y - TRACK_PITCH + TRACK_W)

    def connect_sd(self, row, ys):
        xs = {net: [] for net in ys}
        for item in row.items:
            for x, top, net, width in item.sd_terminals():
                x = x + row.x0
                y = ys[net]
                self.b.box("Metal1", x - width / 2, row.y0 + top - 0.1, x + width / 2, y)
                self.b.via(0, x, y)
                xs[net].append(x)
        return xs

    def connect_gates(self, row, ys):
        xs = {net: [] for net in ys}
        for item in row.items:
            terminal = item.gate_terminal()
            if terminal is None:
                continue
            x, gate, net = terminal
            x += row.x0
            bottom = gate_contact(self.b, x, gate, row.y0)
            y = ys[net]
            self.b.box("Metal1", x - GATE_LINE_W / 2, y, x + GATE_LINE_W / 2, bottom + 0.05)
            self.b.via(0, x, y)
            xs[net].append(x)
        return xs

    def build(self):
        b = self.b

        # ROWS
        nmos_rows = [
            self.single("M9"),
            self.pair("M3", "M4", "vss"),
            self.pair("M1", "M2", "vss"),
        ]
        pmos = self.single("M5", "M7", "M8", "M6")
        tap = Item(b, "ntap1", NTAP_SIDE, NTAP_SIDE, ("vdd",), "ntap")
        tap_end = Item(b, "ntap1", NTAP_SIDE, NTAP_SIDE, ("vdd",), "ntap")
        pmos = Row([tap] + pmos.items + [tap_end], gap=1.0)

        ring_inner = RING_L + RING_MARGIN
        x0 = ring_inner
        column = max(row.width for row in nmos_rows)

        # NMOS COLUMN
        y = ring_inner
        below = None
        for row in nmos_rows:
            groups = [below.sd_nets() if below else [], row.gate_nets()]
            (ys_sd, ys_gate), y = self.channel(y, groups)
            row.x0 = snap(x0 + (column - row.width) / 2)
            row.y0 = snap(y + CLEAR - GATE_BOTTOM)
            if below:
                self._record(ys_sd, self.connect_sd(below, ys_sd))
            self._record(ys_gate, self.connect_gates(row, ys_gate))
            y = row.y0 + row.top + CLEAR
            below = row
        (ys_sd,), y = self.channel(y, [below.sd_nets()])
        self._record(ys_sd, self.connect_sd(below, ys_sd))
        column_top = y

        # TRUNKS
        order = ["vss", "nbias", "tail", "vdd", "lbias", "d1", "d2", "s2", "s1"]
        trunk_x = {}
        x = x0 + column + 0.8
        for net in order:
            trunk_x[net] = snap(x)
            x += TRUNK_PITCH
        xs1 = trunk_x["s1"]

        # CAPACITOR
        cap = self.devices["C"]
        cmim = b.pcell("cmim", w=um(cap.w_um), l=um(cap.l_um))
        plate = b.extent(cmim, "Metal5")
        plate_top = b.extent(cmim, "TopMetal1")
        cx = snap(xs1 + M5_PAD / 2 + 0.6 - plate.left)
        cy = snap(ring_inner - plate.bottom)
        b.place(cmim, cx, cy)
        plate = plate.moved(db.DVector(cx, cy))
        plate_top = plate_top.moved(db.DVector(cx, cy))

        # s2 to the bottom plate, Metal5 tab at the foot of the plate
        y_s2 = snap(plate.bottom + 0.6)
        b.box("Metal5", trunk_x["s2"] - STACK_PAD / 2, y_s2 - M5_PAD / 2, plate.left + 0.3, y_s2 + M5_PAD / 2)
        b.stack(trunk_x["s2"], y_s2, "Metal3", "Metal5")
        self.trunk_points.setdefault("s2", []).append(y_s2)

        # s1 to the top plate through a TopVia1 beside the plate
        y_s1 = snap(max(plate_top.bottom + TOPMETAL_PAD / 2, y_s2 + M5_PAD + 0.6 + TOPMETAL_PAD / 2))
        b.stack(xs1, y_s1, "Metal3", "Metal5")
        b.square("Metal5", xs1, y_s1, M5_PAD)
        b.square("TopVia1", xs1, y_s1, TOPVIA)
        b.box("TopMetal1", xs1 - TOPMETAL_PAD / 2, y_s1 - TOPMETAL_PAD / 2,
              plate_top.left + TOPMETAL_PAD, y_s1 + TOPMETAL_PAD / 2)
        self.trunk_points.setdefault("s1", []).append(y_s1)

        # PMOS ROW
        right = max(plate.right, xs1 + TOPMETAL_PAD / 2)
        span = max(right - x0, pmos.width)
        y = max(column_top, plate.top, y_s1 + TOPMETAL_PAD / 2) + CLEAR
        (ys_gate,), y = self.channel(y, [pmos.gate_nets()])
        pmos.x0 = snap(x0 + (span - pmos.width) / 2)
        pmos.y0 = snap(y + CLEAR - GATE_BOTTOM)
        self._record(ys_gate, self.connect_gates(pmos, ys_gate))
        y = pmos.y0 + pmos.top + CLEAR
        (ys_sd,), y = self.channel(y, [pmos.sd_nets()])
        self._record(ys_sd, self.connect_sd(pmos, ys_sd))
        top_inner = y

        for row in nmos_rows + [pmos]:
            for item in row.items:
                b.place(item.cell, row.x0 + item.x, row.y0)

        # NWell over the PMOS row and its taps
        wells = [b.extent(i.cell, "NWell").moved(db.DVector(pmos.x0 + i.x, pmos.y0)) for i in pmos.items]
        well = wells[0]
        for other in wells[1:]:
            well += other
        b.box("NWell", well.left, well.bottom, well.right, well.top)

        # TRACKS AND TRUNKS
        for net, tracks in self.tracks.items():
            tx = trunk_x[net]
            for ty, xa, xb in tracks:
                b.box("Metal2", min(xa, tx) - 0.2, ty - TRACK_W / 2, max(xb, tx) + 0.2, ty + TRACK_W / 2)
                b.via(1, tx, ty)
                self.trunk_points.setdefault(net, []).append(ty)

        # ptap ring
        x_left = snap(x0 - RING_MARGIN - RING_L)
        x_right = snap(max(x0 + span, trunk_x["s1"] + 1.0, well.right) + RING_MARGIN + RING_L)
        y_bottom = snap(ring_inner - RING_MARGIN - RING_L)
        y_top = snap(max(top_inner, well.top) + RING_MARGIN + RING_L)
        self.ring(x_left, y_bottom, x_right, y_top)
        y_ring = y_bottom + RING_L / 2
        b.via(0, trunk_x["vss"], y_ring)
        b.via(1, trunk_x["vss"], y_ring)
        self.trunk_points["vss"].append(y_ring)

        trunks = {}
        for net, points in self.trunk_points.items():
            tx = trunk_x[net]
            low, high = min(points), max(points)
            if high - low < 1.0:
                high = low + 1.0
            trunks[net] = b.box("Metal3", tx - TRUNK_W / 2, low - STACK_PAD / 2, tx + TRUNK_W / 2, high + STACK_PAD / 2)

        # PORT LABELS
        for port in MVB_PORTS:
            if port not in trunks:
                raise RuntimeError(f"port {port} has no wire")
            b.label(port, "Metal3", trunks[port])

        return b

    def _record(self, ys, xs):
        for net, y in ys.items():
            if xs.get(net):
                self.add_track(net, y, xs[net])

    def ring(self, x1, y1, x2, y2):
        b = self.b
        gap = 0.5
        width, height = snap(x2 - x1), snap(y2 - y1)
        side = snap(height - 2 * RING_L - 2 * gap)
        bar = b.pcell("ptap1", w=um(width), l=um(RING_L))
        post = b.pcell("ptap1", w=um(RING_L), l=um(side))
        b.place(bar, x1, y1)
        b.place(bar, x1, y2 - RING_L)
        b.place(post, x1, y1 + RING_L + gap)
        b.place(post, x2 - RING_L, y1 + RING_L + gap)
        # Metal1 across the corner gaps, so that the ring is one net in Metal1 too
        for x in (x1, x2 - RING_L):
            b.box("Metal1", x + 0.13, y1 + 0.2, x + RING_L - 0.13, y1 + RING_L + gap + 0.3)
            b.box("Metal1", x + 0.13, y2 - RING_L - gap - 0.3, x + RING_L - 0.13, y2 - 0.2)


def bbox_area_um2(cell):
    box = cell.dbbox()
    return box, round(box.width() * box.height(), 2)


def main(design_path, out_path):
    design = json.loads(Path(design_path).read_text())
    builder = Cell(design).build()
    out = Path(out_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    builder.layout.write(str(out))
    box, area = bbox_area_um2(builder.top)
    print(f"mvb: {box.width():.3f} x {box.height():.3f} um, area {area:.1f} um2, written to {out}")
    return builder


if __name__ == "__main__":
    main(design, out)  # noqa: F821 (given by klayout -rd)
