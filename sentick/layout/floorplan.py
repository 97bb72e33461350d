from dataclasses import dataclass, field

from ..cells import C_BITS, MVB_PORTS, mvb_devices

# GDS LAYERS
LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Metal1": (8, 0), "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0),
    "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0), "Via3": (49, 0), "Metal4": (50, 0), "Metal5": (67, 0),
    "TopMetal1": (126, 0),
}
PIN, TEXT = 2, 25  # datatypes of a metal's pin and text shapes

# RULES AND PITCHES (nm)
GRID = 5
HEAD = 300  # source or drain strip of a kit MOS PCell
POLY_END = 180  # GatPoly past Activ
PAD = 300  # poly of a gate contact
PAD_M1 = (130, 80)  # half sizes of its Metal1
VIA = 95  # half side of Via1 to Via4
VIA_LONG, VIA_SHORT = 145, 105  # half sizes of Metal1 around a Via1 on a gate bar
COLUMN_PAD = (155, 150)  # Metal1 around a Via1 on a source or drain strip, 0.093 um2 for M1.d
WIRE = 100  # half width of Metal2 to Metal4 wires
M1_HALF = 80
STUB_MIN = 720  # Metal2 to Metal4 minimum area 0.144 um2 at 0.2 um width
TRACK_PITCH = 480
SET_SPACE = 520  # between the track sets of the rows on either side of a channel
TRACK_EDGE = 200  # Activ edge to the nearest track
FINGER_GAP = 600  # leaves room for a Metal2 stub between two fingers
PAD_CHANNEL = 2 * (POLY_END + PAD) + 180  # gate contacts on both sides of a channel
BAR_SPACE = 180
RING = 780  # ptap1 bar width
RING_SPACE = 500  # ring Activ to the rows' outermost shapes
RING_GAP = 400  # between the ring's bars, so that their pSD keeps 0.31 um apart
RING_RISE = 300  # ring side bars above the top NMOS row, for the dummy ties
RING_M1 = (140, 90)  # ptap1 Metal1 inset across a vertical and a horizontal bar
TAP_PSD = 30  # pSD of ptap1 past its Activ
NWELL_SPACE = 400  # NWell to the ring's ptap
NWELL_OVER = 400  # NWell past PMOS Activ and ntap1 Activ
PSD_OVER = (180, 300)  # pSD of the kit's pmos past Activ, across and along the gate
TAP_SPACE = 1000  # PMOS Activ to ntap1 Activ, for nBuLay
NTAP = 1000  # ntap1 width (NBL.a)
BUS_PITCH = 500
CAP_MARGIN = 600  # Metal5 plate of cmim past MIM
CAP_TM1_INSET = 560  # TopMetal1 of cmim inside MIM
TM1_HALF = 820  # TopMetal1 of via_stack Metal4 to TopMetal1
CAP_FEED = 1310  # s1 stack to the MIM edge, clear of the Metal5 plate

# C MATRIX (nm)
STACK_CLEAR = 520  # Metal1 to TopMetal1 stack to a Metal5 plate of another net
TM1_SPACE = 1640
STACK_PATCH = (145, 250)  # Metal1 to Metal4 around a stack, for the minimum areas
PLATE_REACH = 1200  # strap into a cmim past its Metal5 edge, well onto its TopMetal1
STRAP = 150  # half width of the Metal5 straps to the bottom plates
TM1_MARGIN = 600  # TopMetal1 strap inside the MIM it lands on
NMOS_SPACE = 500  # ring pSD to an inverter NMOS
INVERTER_SPLIT = 1000  # inverter NMOS Activ to PMOS Activ
NWELL_TOP = 600  # inverter NMOS Activ to the column's NWell
SWITCH_GAP = 1200  # Activ to Activ along the column
LINE_OFFSET = 300  # ctb lines either side of the column's middle
LINE_SIDE = 240  # ctrim line past its inverter
CT_SPACE = 600  # Metal5 to Metal5 between the switched caps' plates, M5.f (plates over 10 um wide, run over 10 um)
VDD_HALF = 150  # Metal5 vdd line
CTRIM_TRACKS = (180, 600)  # Metal3 over the ring's bottom bar, ctrim0 and ctrim1

# ROWS BOTTOM UP: name, net routes of sources and drains, sides of the gate bars
ROWS = (
    ("tail", {"tail": "up", "t9": "up", "vss": "rail down"}, {"nbias": "up", "vcas": "up"}),
    ("switch", {"s1": "up", "s2": "up", "tail": "down"}, {"d1": "up", "d2": "down"}),
    ("pair", {"d1": "up", "d2": "up", "s1": "down", "s2": "down"}, {"d2": "up", "d1": "down"}),
    ("load", {"d1": "down", "d2": "down", "vdd": "rail up"}, {"d1": "down", "lbias": "down", "d2": "down"}),
)
CHANNELS = ("tail", "source", "drain")  # between consecutive rows
LEFT_BUSES = ("d1", "tail")
RIGHT_BUSES = ("d2", "s1", "s2")


def snap(value):
    return int(round(value / GRID)) * GRID


def nm(microns):
    return snap(microns * 1000)


def um_text(value_nm):
    return f"{value_nm / 1000:g}u"


@dataclass
class Placed:
    cell: str
    params: dict
    x: int  # origin of the PCell, nm
    y: int
    tag: str = ""


@dataclass
class Finger:
    device: str  # None for a dummy
    x: int
    width: int
    height: int
    band: tuple  # Activ under the gate, y from the finger's bottom
    gate: tuple  # GatPoly, x from the finger's left
    lift: int = 0  # finger's bottom above the row's bottom

    @property
    def columns(self):
        return (self.x + HEAD // 2, self.x + self.width - HEAD // 2)  # source, drain

    @property
    def gate_x(self):
        return self.x + (self.gate[0] + self.gate[1]) // 2 // GRID * GRID


def finger_shape(w, l):
    """Width, height, gate band and gate of the kit's nmos or pmos PCell with ng=1, as its generator draws them."""
    narrow = w < HEAD
    gate_space = 140 if narrow else 110
    width = 2 * (HEAD - 70) + 2 * gate_space + l
    height = max(w, HEAD)
    low = (height - w) // 2
    start = HEAD - 70 + gate_space
    return width, height, (low, low + w), (start, start + l)


@dataclass
class Row:
    kind: str
    fingers: list
    nets: dict  # device: (drain, gate, source)
    routes: dict  # net: "up", "down", "rail up" or "rail down"
    bars: dict  # gate net: side
    y: int = 0

    @property
    def height(self):
        return max(finger.height for finger in self.fingers)

    @property
    def left(self):
        return self.fingers[0].x

    @property
    def right(self):
        return self.fingers[-1].x + self.fingers[-1].width

    def base(self, finger):
        return self.y + finger.lift

    def gaps(self):
        """x of the middle of each space between fingers, and just outside both ends."""
        inner = [(a.x + a.width + b.x) // 2 for a, b in zip(self.fingers, self.fingers[1:])]
        return [self.left - FINGER_GAP // 2, *inner, self.right + FINGER_GAP // 2]

    def nets_to(self, side):
        return sorted({n for n, r in self.routes.items() if r == side} | {n for n, s in self.bars.items() if s == side})


@dataclass
class Plan:
    placed: list = field(default_factory=list)
    shapes: dict = field(default_factory=dict)  # layer name: [(x1, y1, x2, y2)]
    labels: list = field(default_factory=list)  # (net, metal, box)
    extents: list = field(default_factory=list)  # what PCells draw beyond the shapes above

    def add(self, layer, x1, y1, x2, y2):
        box = (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        if box[0] == box[2] or box[1] == box[3]:
            raise ValueError(f"empty {layer} box {box}")
        if any(value % GRID for value in box):
            raise ValueError(f"{layer} box {box} is off the {GRID} nm grid")
        self.shapes.setdefault(layer, []).append(box)

    def via(self, layer, x, y):
        self.add(layer, x - VIA, y - VIA, x + VIA, y + VIA)

    def label(self, net, metal, box):
        self.add(metal, *box)
        self.labels.append((net, metal, box))

    def move(self, dx, dy):
        def shifted(box):
            return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)

        for placed in self.placed:
            placed.x, placed.y = placed.x + dx, placed.y + dy
        self.shapes = {layer: [shifted(box) for box in boxes] for layer, boxes in self.shapes.items()}
        self.labels = [(net, metal, shifted(box)) for net, metal, box in self.labels]
        self.extents = [shifted(box) for box in self.extents]

    @property
    def bbox(self):
        boxes = [box for boxes in self.shapes.values() for box in boxes] + self.extents
        return (min(b[0] for b in boxes), min(b[1] for b in boxes), max(b[2] for b in boxes), max(b[3] for b in boxes))

    @property
    def area_um2(self):
        x1, y1, x2, y2 = self.bbox
        return (x2 - x1) * (y2 - y1) / 1e6


# FINGERS
def finger_size(device):
    """w/ng and l in nm, refused where the kit's PCell would draw them wrongly or off the grid."""
    w, l = nm(device.w_um / device.ng), nm(device.l_um)
    if abs(w * device.ng - device.w_um * 1000) > 0.5:
        raise ValueError(f"{device.name}: w/ng = {device.w_um / device.ng:.6g} um is not on the {GRID} nm grid")
    if w < HEAD and w % 10:
        raise ValueError(f"{device.name}: a finger of {w} nm is under 0.3 um and no multiple of 10 nm, "
                         "which the kit's PCell draws without contacts")
    if abs(l - device.l_um * 1000) > 0.5:
        raise ValueError(f"{device.name}: l = {device.l_um} um is not on the {GRID} nm grid")
    return w, l


def pair_order(ng):
    """A B B A A B B A ...: common centroid for even ng, nearly so for odd ng."""
    order = []
    for i in range(ng):
        order += ["A", "B"] if i % 2 == 0 else ["B", "A"]
    return order


def _fingers(names, size, x=0):
    width, height, band, gate = finger_shape(*size)
    fingers = []
    for name in names:
        fingers.append(Finger(name, x, width, height, band, gate))
        x += width + FINGER_GAP
    return fingers


def _after(fingers):
    return fingers[-1].x + fingers[-1].width + FINGER_GAP


def _matched(devices, a, b):
    if finger_size(devices[a]) != finger_size(devices[b]) or devices[a].ng != devices[b].ng:
        raise ValueError(f"{a} and {b} are matched and must have the same w, l and ng")
    return [a if slot == "A" else b for slot in pair_order(devices[a].ng)]


def _centred(fingers):
    shift = snap(-(fingers[0].x + fingers[-1].x + fingers[-1].width) / 2)
    for finger in fingers:
        finger.x += shift
    return fingers


def row_fingers(devices):
    """Fingers of the four rows, bottom up. NMOS rows are centred on x = 0."""
    tail = _fingers(["M9C"] * devices["M9C"].ng, finger_size(devices["M9C"]))
    tail = _centred(tail + _fingers(["M9"] * devices["M9"].ng, finger_size(devices["M9"]), _after(tail)))
    switch = _centred(_fingers([None, *_matched(devices, "M3", "M4"), None], finger_size(devices["M3"])))
    pair = _centred(_fingers([None, *_matched(devices, "M1", "M2"), None], finger_size(devices["M1"])))
    _matched(devices, "M7", "M8")
    load = _fingers(["M7"] * devices["M7"].ng, finger_size(devices["M7"]))
    load += _fingers(_matched(devices, "M5", "M6"), finger_size(devices["M5"]), _after(load))
    load += _fingers(["M8"] * devices["M8"].ng, finger_size(devices["M8"]), _after(load))
    return tail, switch, pair, load


# ROUTING
class Router:
    """Where each net meets a channel. Each channel holds a low set of tracks for the row below and a high set for
    the row above, so that stubs from the two rows never overlap in height."""

    def __init__(self):
        self.track_y = {}  # (channel, set, net): y
        self.points = {}  # (channel, set, net): [x]
        self.stubs = []  # (x, via y, track key)

    def stub(self, key, x, y):
        self.points.setdefault(key, []).append(x)
        self.stubs.append((x, y, key))


def _pad(plan, row, finger, side):
    """Gate contact past the gate's end: via_stack GatPoly to Metal1, fed by a poly strip from the gate."""
    gate = (finger.x + finger.gate[0], finger.x + finger.gate[1])
    if side == "up":
        y = row.y + row.height + POLY_END + PAD // 2
        plan.add("GatPoly", gate[0], row.base(finger) + finger.band[1], gate[1], y)
    else:
        y = row.y - POLY_END - PAD // 2
        plan.add("GatPoly", gate[0], row.base(finger) + finger.band[0], gate[1], y)
    plan.placed.append(Placed("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1},
                              finger.gate_x, y, "gate"))
    return finger.gate_x, y


def _key(channels, side, net):
    below, above = channels
    return (above, "low", net) if side == "up" else (below, "high", net)


def _draw_columns(plan, router, row, channels):
    """Via1 on each source and drain routed to a track; the places of those that go straight to a rail."""
    rails = []
    for finger in row.fingers:
        if finger.device is None:
            continue
        drain, _, source = row.nets[finger.device]
        mid = row.base(finger) + finger.height // 2
        for x, net in zip(finger.columns, (source, drain)):
            route = row.routes[net]
            if route.startswith("rail"):
                rails.append((x, mid))
                continue
            plan.add("Metal1", x - COLUMN_PAD[0], mid - COLUMN_PAD[1], x + COLUMN_PAD[0], mid + COLUMN_PAD[1])
            plan.via("Via1", x, mid)
            router.stub(_key(channels, route, net), x, mid)
    return rails


def _draw_bars(plan, router, row, channels):
    """One Metal1 bar per gate net, with its Via1 in a space between fingers of its own, away from every source and
    drain. A short stub grows into that space, so two bars never share one."""
    groups = {}
    for finger in row.fingers:
        if finger.device is not None:
            groups.setdefault(row.nets[finger.device][1], []).append(finger)
    used, spans, gaps = set(), {"up": [], "down": []}, row.gaps()
    for net, fingers in groups.items():
        side = row.bars[net]
        xs = [_pad(plan, row, finger, side)[0] for finger in fingers]
        y = row.y + row.height + POLY_END + PAD // 2 if side == "up" else row.y - POLY_END - PAD // 2
        centre = (min(xs) + max(xs)) / 2
        ranked = sorted(gaps, key=lambda g: (not min(xs) < g < max(xs), abs(g - centre)))
        gap = next((g for g in ranked if g not in used), None)
        if gap is None:
            raise ValueError(f"no free space between fingers for the {net} gate bar")
        used.add(gap)
        x1, x2 = min(min(xs) - PAD_M1[0], gap - VIA_LONG), max(max(xs) + PAD_M1[0], gap + VIA_LONG)
        if any(x1 < other[1] + BAR_SPACE and other[0] < x2 + BAR_SPACE for other in spans[side]):
            raise ValueError(f"the {net} gate bar runs into another one")
        spans[side].append((x1, x2))
        plan.add("Metal1", x1, y - PAD_M1[1], x2, y + PAD_M1[1])
        plan.add("Metal1", gap - VIA_LONG, y - VIA_SHORT, gap + VIA_LONG, y + VIA_SHORT)
        plan.via("Via1", gap, y)
        router.stub(_key(channels, side, net), gap, y)


def _draw_dummies(plan, row, ring_m1):
    """A dummy's gate, source and drain in one piece of Metal1, tied to the ring's side bar."""
    for index, finger in enumerate(row.fingers):
        if finger.device is not None:
            continue
        neighbour = row.fingers[1] if index == 0 else row.fingers[-2]
        side = "down" if neighbour.device and row.bars[row.nets[neighbour.device][1]] == "up" else "up"
        _, pad_y = _pad(plan, row, finger, side)
        mid = row.base(finger) + finger.height // 2
        far = pad_y + PAD_M1[1] if side == "up" else pad_y - PAD_M1[1]
        plan.add("Metal1", finger.x + 70, mid, finger.x + finger.width - 70, far)
        outer = finger.columns[0] if index == 0 else finger.columns[1]
        plan.add("Metal1", outer, mid - M1_HALF, ring_m1[0] if index == 0 else ring_m1[1], mid + M1_HALF)


def _stretch(low, high, toward_low):
    if high - low < STUB_MIN:
        return (high - STUB_MIN, high) if toward_low else (low, low + STUB_MIN)
    return low, high


def _draw_wiring(plan, router, buses, label_x):
    """Metal2 stubs, Metal3 tracks and Metal4 buses. Returns {net: [track y]}."""
    for x, y, key in router.stubs:
        track = router.track_y[key]
        low, high = _stretch(min(y, track) - VIA_LONG, max(y, track) + VIA_LONG, key[1] == "low")
        plan.add("Metal2", x - WIRE, low, x + WIRE, high)
        plan.via("Via2", x, track)
    ys = {}
    for key, xs in sorted(router.points.items()):
        net, y = key[2], router.track_y[key]
        ys.setdefault(net, []).append(y)
        reach = [*xs, *([buses[net]] if net in buses else []), *([label_x[net]] if net in label_x else [])]
        x1, x2 = _stretch(min(reach) - VIA_LONG, max(reach) + VIA_LONG, False)
        plan.add("Metal3", x1, y - WIRE, x2, y + WIRE)
        if net in buses:
            plan.via("Via3", buses[net], y)
    for net, x in buses.items():
        if net not in ys:
            raise ValueError(f"the {net} bus meets no track")
        low, high = _stretch(min(ys[net]) - VIA_LONG, max(ys[net]) + VIA_LONG, False)
        plan.add("Metal4", x - WIRE, low, x + WIRE, high)
    return ys


def _channel_height(low_nets, high_nets):
    tracks = 2 * TRACK_EDGE + max(len(low_nets) - 1, 0) * TRACK_PITCH + max(len(high_nets) - 1, 0) * TRACK_PITCH
    if low_nets and high_nets:
        tracks += SET_SPACE
    return max(PAD_CHANNEL, tracks)


# C MATRIX
def _stack(plan, x, y, top, tag):
    """via_stack from Metal1 to Metal5 or TopMetal1. Its own Metal1 to Metal4 pads are under the minimum areas, so
    each gets a patch."""
    params = {"b_layer": "Metal1", "t_layer": top, "vn_columns": 1, "vn_rows": 1}
    if top == "TopMetal1":
        params |= {"vt1_columns": 1, "vt1_rows": 1}
    plan.placed.append(Placed("via_stack", params, x, y, tag))
    for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
        plan.add(metal, x - STACK_PATCH[0], y - STACK_PATCH[1], x + STACK_PATCH[0], y + STACK_PATCH[1])


def _gate_via(plan, x, y):
    plan.add("Metal1", x - VIA_LONG, y - VIA_SHORT, x + VIA_LONG, y + VIA_SHORT)
    plan.via("Via1", x, y)


def _column_via(plan, x, y):
    plan.add("Metal1", x - COLUMN_PAD[0], y - COLUMN_PAD[1], x + COLUMN_PAD[0], y + COLUMN_PAD[1])
    plan.via("Via1", x, y)


def _mos(plan, kind, device, x, y):
    """One ng=1 finger with its origin at (x, y). Returns its Finger."""
    w, l = finger_size(device)
    width, height, band, gate = finger_shape(w, l)
    finger = Finger(device.name, x, width, height, band, gate)
    plan.placed.append(Placed(kind, {"w": um_text(w), "l": um_text(l), "ng": "1"}, x, y, device.name))
    plan.extents.append((x, y + band[0] - POLY_END, x + width, y + band[1] + POLY_END))
    return finger


def matrix_devices(design, devices):
    """The switched caps, switches and inverters of the C matrix, checked for what the column can draw."""
    switch = design["mvb"].get("switch")
    if C_BITS != 2:
        raise ValueError(f"the C matrix column has room for two bits, not {C_BITS}")
    if switch != "pmos":
        raise ValueError(f"the mvb layout draws the C matrix with pmos switches only, and the record names {switch!r}")
    found = {}
    for k in range(C_BITS):
        for name, kind in ((f"CT{k}", "cmim"), (f"MT{k}A", "pmos"), (f"MT{k}B", "pmos"), (f"MI{k}N", "nmos"),
                           (f"MI{k}P", "pmos")):
            if devices[name].type != kind:
                raise ValueError(f"{name} should be {kind}")
            if kind != "cmim" and devices[name].ng != 1:
                raise ValueError(f"{name}: the C matrix column draws one finger a device, not ng={devices[name].ng}")
            found[name] = devices[name]
        if finger_shape(*finger_size(devices[f"MI{k}N"]))[0] != finger_shape(*finger_size(devices[f"MI{k}P"]))[0]:
            raise ValueError(f"MI{k}N and MI{k}P share one gate and must have the same l")
    return found


def _draw_switch(plan, device, top, height, end, k, column, ctb_x):
    """One switch of the column with its gate on its ctb line, drain to CTk and source to C. A switches land on
    the top plates in TopMetal1, B switches on the bottom plates in Metal5. Returns the y of its gate."""
    xl, mid, half, xr = column
    width = finger_shape(*finger_size(device))[0]
    finger = _mos(plan, "pmos", device, snap(mid - width / 2), top - height)
    mid_y = snap(top - height / 2)

    # gate to its ctb line
    gate_y = top + POLY_END + PAD // 2
    plan.add("GatPoly", finger.x + finger.gate[0], top, finger.x + finger.gate[1], gate_y)
    plan.placed.append(Placed("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1},
                              finger.gate_x, gate_y, "gate"))
    plan.add("Metal1", min(ctb_x - VIA_LONG, finger.gate_x - PAD_M1[0]), gate_y - PAD_M1[1],
             max(ctb_x + VIA_LONG, finger.gate_x + PAD_M1[0]), gate_y + PAD_M1[1])
    _gate_via(plan, ctb_x, gate_y)

    # drain to the switched cap, source to C
    ck_x, s_x = mid - half, mid + half
    plan.add("Metal1", ck_x, mid_y - STRAP, finger.columns[0] + M1_HALF, mid_y + STRAP)
    plan.add("Metal1", finger.columns[1] - M1_HALF, mid_y - STRAP, s_x, mid_y + STRAP)
    metal = "TopMetal1" if end == "A" else "Metal5"
    _stack(plan, ck_x, mid_y, metal, f"c{k}{end.lower()}")
    _stack(plan, s_x, mid_y, metal, "s1" if end == "A" else "s2")
    if end == "A":
        plan.add("TopMetal1", xl - PLATE_REACH, mid_y - TM1_HALF, ck_x + TM1_HALF, mid_y + TM1_HALF)
        plan.add("TopMetal1", s_x - TM1_HALF, mid_y - TM1_HALF, xr + PLATE_REACH, mid_y + TM1_HALF)
    else:
        plan.add("Metal5", xl - PLATE_REACH, mid_y - STRAP, ck_x + STACK_PATCH[0], mid_y + STRAP)
        plan.add("Metal5", s_x - STACK_PATCH[0], mid_y - STRAP, xr + PLATE_REACH, mid_y + STRAP)
    return gate_y


def _draw_c_matrix(plan, devices, cap):
    """The switched caps in a column left of C, and between the two a column of the switches below the inverters.
    Returns the places that the rest of the cell wires to."""
    cap_x, cap_y, cap_top = cap
    xr = cap_x - CAP_MARGIN
    switches = [devices[f"MT{k}{end}"] for k in reversed(range(C_BITS)) for end in "AB"]
    widths = [finger_shape(*finger_size(d))[0] for d in switches]
    half = max(TM1_HALF + TM1_SPACE // 2, max(widths) // 2 + 2 * STACK_PATCH[0] + 400)
    mid = xr - STACK_CLEAR - half
    xl = mid - half - STACK_CLEAR  # Metal5 edge of the switched caps
    ctb_x = [mid - LINE_OFFSET, mid + LINE_OFFSET]

    # INVERTERS UNDER THE RING
    top_n = -TAP_PSD - NMOS_SPACE
    low_n = top_n - max(finger_shape(*finger_size(devices[f"MI{k}N"]))[1] for k in range(C_BITS))
    pad_y = low_n - POLY_END - PAD // 2
    top_p = low_n - INVERTER_SPLIT
    low_p = top_p - max(finger_shape(*finger_size(devices[f"MI{k}P"]))[1] for k in range(C_BITS))
    ctrim, sources, ctb_ys = [], [], [[], []]
    for k in range(C_BITS):
        width = finger_shape(*finger_size(devices[f"MI{k}N"]))[0]
        x = mid - LINE_OFFSET + HEAD // 2 - width if k == 0 else mid + LINE_OFFSET - HEAD // 2
        nmos = _mos(plan, "nmos", devices[f"MI{k}N"], x, top_n - finger_shape(*finger_size(devices[f"MI{k}N"]))[1])
        pmos = _mos(plan, "pmos", devices[f"MI{k}P"], x, top_p - finger_shape(*finger_size(devices[f"MI{k}P"]))[1])
        n_y, p_y = top_n - nmos.height, top_p - pmos.height
        drain, source = (nmos.columns[1], nmos.columns[0]) if k == 0 else (nmos.columns[0], nmos.columns[1])
        gate = (x + nmos.gate[0], x + nmos.gate[1])
        plan.add("GatPoly", gate[0], p_y + pmos.band[1], gate[1], n_y + nmos.band[0])
        plan.placed.append(Placed("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1},
                                  nmos.gate_x, pad_y, "gate"))

        # ctrim in, ctb out
        line = x - LINE_SIDE if k == 0 else x + width + LINE_SIDE
        plan.add("Metal1", min(line - VIA_LONG, nmos.gate_x - PAD_M1[0]), pad_y - PAD_M1[1],
                 max(line + VIA_LONG, nmos.gate_x + PAD_M1[0]), pad_y + PAD_M1[1])
        _gate_via(plan, line, pad_y)
        plan.add("Metal2", line - WIRE, pad_y - VIA_LONG, line + WIRE, CTRIM_TRACKS[k] + VIA_LONG)
        plan.via("Via2", line, CTRIM_TRACKS[k])
        ctrim.append((line, CTRIM_TRACKS[k]))
        for finger, y in ((nmos, n_y), (pmos, p_y)):
            mid_y = snap(y + finger.height / 2)
            _column_via(plan, drain, mid_y)
            ctb_ys[k].append(mid_y)

        # vss up to the ring, vdd down to the ntap
        plan.add("Metal1", source - M1_HALF, n_y + nmos.height // 2, source + M1_HALF, RING // 2)
        sources.append((source, p_y + pmos.height // 2))

    # NTAP OF THE COLUMN
    ntap_x1 = min(x for x, _ in sources) - HEAD
    ntap_x2 = max(x for x, _ in sources) + HEAD
    ntap_y = low_p - TAP_SPACE - NTAP
    plan.placed.append(Placed("ntap1", {"w": um_text(ntap_x2 - ntap_x1), "l": um_text(NTAP)}, ntap_x1, ntap_y, "ntap"))
    plan.add("Metal1", ntap_x1 + 70, ntap_y + 200, ntap_x2 - 70, ntap_y + NTAP - 200)
    for x, y in sources:
        plan.add("Metal1", x - M1_HALF, ntap_y + NTAP // 2, x + M1_HALF, y)
    vdd = (sources[0][0], ntap_y + NTAP // 2)
    _stack(plan, *vdd, "Metal5", "vdd")

    # SWITCHED CAPS AND THEIR SWITCHES
    # A cap sits as high as it can and drops where its two switches would run past its bottom. Every bit after the
    # first has an ntap of its own just above its switches, which can sit lower than LU.a allows from the column's.
    cursor = ntap_y - TAP_SPACE
    mim_top = -TAP_PSD - CAP_MARGIN
    vdd_low = vdd[1]
    for k in reversed(range(C_BITS)):
        if k != C_BITS - 1:
            cursor -= 2 * TAP_SPACE + NTAP - SWITCH_GAP
        ct = devices[f"CT{k}"]
        side_w, side_l = nm(ct.w_um), nm(ct.l_um)
        pair = [devices[f"MT{k}A"], devices[f"MT{k}B"]]
        heights = [finger_shape(*finger_size(device))[1] for device in pair]
        top_a = min(cursor, snap(mim_top - TM1_MARGIN - TM1_HALF + heights[0] / 2))
        top_b = top_a - heights[0] - SWITCH_GAP
        y_a, y_b = snap(top_a - heights[0] / 2), snap(top_b - heights[1] / 2)
        mim_top = min(mim_top, y_b - STRAP + side_l)
        if mim_top < y_a + TM1_MARGIN + TM1_HALF:
            raise ValueError(f"CT{k} is shorter than its switches MT{k}A and MT{k}B, which the C matrix column cannot wire")
        for device, y, reach, margin in ((pair[0], y_a, TM1_HALF, TM1_MARGIN), (pair[1], y_b, STRAP, 0)):
            if not cap_y + margin + reach <= y <= cap_top - margin - reach:
                raise ValueError(f"{device.name} falls outside C, which the C matrix column cannot wire")
        ct_x, ct_y = xl - CAP_MARGIN - side_w, mim_top - side_l
        plan.placed.append(Placed("cmim", {"w": um_text(side_w), "l": um_text(side_l)}, ct_x, ct_y, ct.name))
        plan.extents.append((ct_x - CAP_MARGIN, ct_y - CAP_MARGIN, xl, mim_top + CAP_MARGIN))

        if k != C_BITS - 1:
            tap_y = top_a + TAP_SPACE
            plan.placed.append(Placed("ntap1", {"w": um_text(ntap_x2 - ntap_x1), "l": um_text(NTAP)}, ntap_x1, tap_y,
                                      "ntap"))
            plan.add("Metal1", ntap_x1 + 70, tap_y + 200, ntap_x2 - 70, tap_y + NTAP - 200)
            vdd_low = tap_y + NTAP // 2
            _stack(plan, vdd[0], vdd_low, "Metal5", "vdd")
        for device, top, height, end in ((pair[0], top_a, heights[0], "A"), (pair[1], top_b, heights[1], "B")):
            ctb_ys[k].append(_draw_switch(plan, device, top, height, end, k, (xl, mid, half, xr), ctb_x[k]))
        cursor = top_b - heights[1] - SWITCH_GAP
        mim_top = ct_y - CAP_MARGIN - CT_SPACE - CAP_MARGIN
    low = cursor + SWITCH_GAP

    plan.add("Metal5", vdd[0] - VDD_HALF, vdd_low - VDD_HALF, vdd[0] + VDD_HALF, vdd[1])

    # ctb lines
    for k in range(C_BITS):
        plan.add("Metal2", ctb_x[k] - WIRE, min(ctb_ys[k]) - VIA_LONG, ctb_x[k] + WIRE, max(ctb_ys[k]) + VIA_LONG)

    # one NWell for the inverters' PMOS, the ntap and the switches
    reach = max(ntap_x2 - mid, mid - ntap_x1, max(widths) // 2 + HEAD)
    plan.add("NWell", mid - reach - NWELL_OVER, low - NWELL_OVER, mid + reach + NWELL_OVER, low_n - NWELL_TOP)
    return {"ctrim": ctrim, "vdd": vdd, "caps_right": xl, "ring_left": min(x for x, _ in sources) - 1000}


# FLOORPLAN
def mvb_plan(design):
    """Placement and routing of the mvb cell in nm, without KLayout."""
    devices = {d.name: d for d in mvb_devices(design)}
    for name in ("M1", "M2", "M3", "M4", "M9", "M9C"):
        if devices[name].type != "nmos":
            raise ValueError(f"{name} should be nmos")
    for name in ("M5", "M6", "M7", "M8"):
        if devices[name].type != "pmos":
            raise ValueError(f"{name} should be pmos")
    matrix = matrix_devices(design, devices)
    nets = {name: d.nets[:3] for name, d in devices.items() if d.type != "cmim" and name not in matrix}
    stack = [Row("pmos" if name == "load" else "nmos", fingers, nets, routes, bars)
             for (name, routes, bars), fingers in zip(ROWS, row_fingers(devices))]
    tail_row, _, pair_row, load_row = stack
    plan, router = Plan(), Router()

    # A finger lower than its row sits at the side of its gate bar, so that no gate poly runs over the field.
    for row in stack:
        for finger in row.fingers:
            if finger.device and row.bars[row.nets[finger.device][1]] == "up":
                finger.lift = row.height - finger.height

    # HEIGHTS
    tail_row.y = RING + RING_SPACE + POLY_END
    for index, channel in enumerate(CHANNELS):
        below, above = stack[index], stack[index + 1]
        low, high = below.nets_to("up"), above.nets_to("down")
        height = _channel_height(low, high)
        if channel == "drain":
            height = max(height, RING_RISE + NWELL_SPACE + 2 * NWELL_OVER)
        start = below.y + below.height
        above.y = start + height
        for k, net in enumerate(low):
            router.track_y[(channel, "low", net)] = start + TRACK_EDGE + k * TRACK_PITCH
        for k, net in enumerate(reversed(high)):
            router.track_y[(channel, "high", net)] = above.y - TRACK_EDGE - k * TRACK_PITCH
    pair_top = pair_row.y + pair_row.height

    # PTAP RING AROUND THE NMOS ROWS
    reach = [x for row in stack[:3] for x in (row.left, row.right, *row.gaps())]
    ring_left = min(reach) - VIA_LONG - RING_SPACE - RING
    ring_right = max(reach) + VIA_LONG + RING_SPACE + RING
    ring_top = pair_top + RING_RISE
    side_bottom = RING + RING_GAP
    bottom_bar = Placed("ptap1", {"w": um_text(ring_right - ring_left), "l": um_text(RING)}, ring_left, 0, "ring")
    plan.placed.append(bottom_bar)
    for x in (ring_left, ring_right - RING):
        plan.placed.append(Placed("ptap1", {"w": um_text(RING), "l": um_text(ring_top - side_bottom)}, x, side_bottom, "ring"))
        plan.add("Metal1", x + RING_M1[0], RING_M1[1], x + RING - RING_M1[0], side_bottom + 500)
    plan.extents.append((ring_left - TAP_PSD, -TAP_PSD, ring_right + TAP_PSD, ring_top + TAP_PSD))
    ring_extent = len(plan.extents) - 1
    ring_m1 = (ring_left + RING // 2, ring_right - RING // 2)

    # PMOS ROW IN ITS NWELL, NTAP ABOVE
    shift = ring_left + NWELL_OVER - load_row.left
    for finger in load_row.fingers:
        finger.x += shift
    ntap_y = load_row.y + load_row.height + TAP_SPACE
    plan.placed.append(Placed("ntap1", {"w": um_text(load_row.right - load_row.left), "l": um_text(NTAP)}, load_row.left, ntap_y, "ntap"))
    plan.extents.append((load_row.left - 240, ntap_y - 240, load_row.right + 240, ntap_y + NTAP + 240))
    nwell_bottom = max(ring_top + NWELL_SPACE, load_row.y - NWELL_OVER)
    plan.add("NWell", load_row.left - NWELL_OVER, nwell_bottom, load_row.right + NWELL_OVER, ntap_y + NTAP + NWELL_OVER)
    # One pSD over the whole row: the fingers' own would be closer than pSD.b allows.
    low = min(load_row.base(finger) + finger.band[0] - PSD_OVER[1] for finger in load_row.fingers)
    high = max(load_row.base(finger) + finger.band[1] + PSD_OVER[1] for finger in load_row.fingers)
    plan.add("pSD", load_row.left - PSD_OVER[0], low, load_row.right + PSD_OVER[0], high)

    # DEVICES
    for row in stack:
        for finger in row.fingers:
            params = {"w": um_text(finger.band[1] - finger.band[0]), "l": um_text(finger.gate[1] - finger.gate[0]), "ng": "1"}
            y = row.base(finger)
            plan.placed.append(Placed(row.kind, params, finger.x, y, finger.device or "dummy"))
            plan.extents.append((finger.x, y + finger.band[0] - POLY_END, finger.x + finger.width, y + finger.band[1] + POLY_END))

    # ROWS' OWN WIRING
    channels = [(None, CHANNELS[0]), (CHANNELS[0], CHANNELS[1]), (CHANNELS[1], CHANNELS[2]), (CHANNELS[2], None)]
    rails = []
    for row, around in zip(stack, channels):
        rails.append(_draw_columns(plan, router, row, around))
        _draw_bars(plan, router, row, around)
        _draw_dummies(plan, row, ring_m1)
    for x, mid in rails[0]:
        plan.add("Metal1", x - M1_HALF, RING // 2, x + M1_HALF, mid)
    for x, mid in rails[3]:
        plan.add("Metal1", x - M1_HALF, mid, x + M1_HALF, ntap_y + NTAP // 2)

    # TRACKS AND BUSES
    buses = {net: ring_m1[0] - k * BUS_PITCH for k, net in enumerate(LEFT_BUSES)}
    buses |= {net: ring_m1[1] + k * BUS_PITCH for k, net in enumerate(RIGHT_BUSES)}
    label_x = {net: ring_m1[0] - len(LEFT_BUSES) * BUS_PITCH for net in ("nbias", "vcas", "lbias")}
    ys = _draw_wiring(plan, router, buses, label_x)

    # CAPACITOR BELOW THE RING
    # The cap goes under the rows, which are about as wide as a 70 um cmim and far lower. Its right edge follows the
    # s1 bus, so that the bus's TopMetal1 drops straight onto the top plate.
    cap = devices["C"]
    cap_w, cap_l = nm(cap.w_um), nm(cap.l_um)
    cap_x = buses["s1"] + TM1_HALF + CAP_TM1_INSET - cap_w
    cap_y = -TAP_PSD - CAP_MARGIN - cap_l
    plan.placed.append(Placed("cmim", {"w": um_text(cap_w), "l": um_text(cap_l)}, cap_x, cap_y, "C"))
    plan.extents.append((cap_x - CAP_MARGIN, cap_y - CAP_MARGIN, cap_x + cap_w + CAP_MARGIN, cap_y + cap_l + CAP_MARGIN))
    feeds = {"s1": cap_y + cap_l + CAP_FEED, "s2": cap_y + cap_l + CAP_MARGIN // 2}
    for net, y in feeds.items():
        plan.add("Metal4", buses[net] - WIRE, y, buses[net] + WIRE, min(ys[net]))
    plan.placed.append(Placed("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1,
                                            "vt1_columns": 1, "vt1_rows": 1}, buses["s1"], feeds["s1"], "s1"))
    plan.add("TopMetal1", buses["s1"] - TM1_HALF, feeds["s1"] + TM1_HALF, buses["s1"] + TM1_HALF,
             cap_y + cap_l - CAP_TM1_INSET - 2 * TM1_HALF)
    plan.placed.append(Placed("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1},
                              buses["s2"], feeds["s2"], "s2"))

    # C MATRIX LEFT OF C
    # The inverters' NMOS tie to the ring's bottom bar, which grows left where C is wide enough to push the column
    # past the ring.
    column = _draw_c_matrix(plan, matrix, (cap_x, cap_y, cap_y + cap_l))
    if column["ring_left"] < ring_left:
        bottom_bar.x = column["ring_left"]
        bottom_bar.params["w"] = um_text(ring_right - column["ring_left"])
        plan.extents[ring_extent] = (column["ring_left"] - TAP_PSD, *plan.extents[ring_extent][1:])

    # One Metal5 line brings vdd from the load row's ntap straight down to the column's.
    vdd_x, vdd_y = column["vdd"]
    top_x = min(max(vdd_x, load_row.left + 500), load_row.right - 500)
    top_y = ntap_y + NTAP // 2
    _stack(plan, top_x, top_y, "Metal5", "vdd")
    plan.add("Metal5", min(top_x, vdd_x) - VDD_HALF, top_y - VDD_HALF, max(top_x, vdd_x) + VDD_HALF, top_y + VDD_HALF)
    plan.add("Metal5", vdd_x - VDD_HALF, vdd_y - VDD_HALF, vdd_x + VDD_HALF, top_y + VDD_HALF)

    # ctrim tracks over the ring's bottom bar, to the left edge
    ctrim_x = min(label_x["nbias"], column["caps_right"] + VIA_LONG)
    for x, y in column["ctrim"]:
        plan.add("Metal3", ctrim_x - VIA_LONG, y - WIRE, x + VIA_LONG, y + WIRE)

    # PORT LABELS
    plan.label("vss", "Metal1", (ring_left + 300, 150, ring_left + 1300, RING - 150))
    plan.label("vdd", "Metal1", (load_row.left + 300, ntap_y + 200, load_row.left + 1300, ntap_y + NTAP - 200))
    for net, x, y in (("nbias", label_x["nbias"], ys["nbias"][0]), ("vcas", label_x["vcas"], ys["vcas"][0]),
                      ("lbias", label_x["lbias"], ys["lbias"][0]),
                      ("d1", buses["d1"], router.track_y[("drain", "high", "d1")]),
                      ("d2", buses["d2"], router.track_y[("drain", "high", "d2")])):
        plan.label(net, "Metal3", (x - VIA_LONG, y - WIRE, x + VIA_LONG, y + WIRE))
    for k, (_, y) in enumerate(column["ctrim"]):
        plan.label(f"ctrim{k}", "Metal3", (ctrim_x - VIA_LONG, y - WIRE, ctrim_x + VIA_LONG, y + WIRE))
    if sorted(net for net, _, _ in plan.labels) != sorted(MVB_PORTS):
        raise ValueError("the port labels do not match the cell's ports")
    plan.move(-plan.bbox[0], -plan.bbox[1])
    return plan


def mvb_area_um2(design):
    """Bounding-box area of the drawn mvb cell, in um2."""
    return mvb_plan(design).area_um2
