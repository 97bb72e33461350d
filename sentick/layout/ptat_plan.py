from dataclasses import dataclass, field

from ..cells import PTAT_PORTS, ptat_devices
from .floorplan import (BAR_SPACE, BUS_PITCH, CAP_FEED, CAP_MARGIN, CAP_TM1_INSET, COLUMN_PAD, FINGER_GAP, GRID,
                        LAYERS, NTAP, NWELL_OVER, PAD, PAD_CHANNEL, PAD_M1, POLY_END, PSD_OVER, RING, SET_SPACE,
                        STRAP, STUB_MIN, TAP_PSD, TM1_HALF, TRACK_EDGE, TRACK_PITCH, VIA_LONG, VIA_SHORT, WIRE, Finger,
                        Placed, Plan, finger_shape, finger_size, nm, snap, um_text)

LAYERS = {**LAYERS, "EXTBlock": (111, 0)}

# RULES AND PITCHES (nm)
STRIPE_PITCH = 900  # rppd stripes side by side, their SalBlock and pSD abut
RES_HEAD = 430  # GatPoly of an rppd head past its body
RES_M1 = (20, 130, 300)  # head Metal1: inset across the stripe, start past the body, length
RES_EDGE = (200, 610)  # EXTBlock of rppd past the body, across and along
RES_PSD = 180  # pSD of rppd past the body, across
NTAP_EDGE = 240  # what ntap1 draws past its Activ
WELL_CHANNEL = 1600  # NMOS or ptap Activ to PMOS Activ, with the NWell edge between
REACH = 19000  # a gate's far edge to the nearest ptap strip, inside LU.b's 20 um
BUS_MARGIN = 1000  # leftmost part to the first bus
STACK_CLEAR = 600  # a via_stack on a bus to the nearest Via3 of that bus


@dataclass
class Turned(Placed):
    turn: int = 0  # quarter turns anticlockwise about the origin


# PARTS OF A ROW
@dataclass
class Mos:
    """One ng=1 finger. device None is a dummy tied to the row's rail."""
    finger: Finger
    nets: tuple  # drain, gate, source
    routes: dict  # source or drain net: side
    bar: str  # side of the gate pad

    @property
    def width(self):
        return self.finger.width

    @property
    def height(self):
        return self.finger.height


@dataclass
class Chain:
    """rppd segments in series, side by side, joined at alternate ends. Across turns them to run along x."""
    segments: list  # (name, near net, far net)
    w: int
    l: int
    across: bool
    pins: dict  # net: side, for nets that leave the chain
    x: int = 0

    @property
    def count(self):
        return len(self.segments)

    @property
    def width(self):
        if self.across:
            return self.l + 2 * RES_HEAD
        return (self.count - 1) * STRIPE_PITCH + self.w

    @property
    def height(self):
        if self.across:
            return (self.count - 1) * STRIPE_PITCH + self.w
        return self.l + 2 * RES_HEAD


@dataclass
class Row:
    kind: str  # nmos, pmos, ptap, ntap or rppd
    parts: list
    rail: str = ""
    rail_up: bool = True  # tap strips only
    y: int = 0
    width: int = 0  # tap strips only

    @property
    def height(self):
        if self.kind == "ptap":
            return RING
        if self.kind == "ntap":
            return NTAP
        return max(part.height for part in self.parts)

    @property
    def fingers(self):
        return [part for part in self.parts if isinstance(part, Mos)]

    @property
    def right(self):
        if not self.parts:
            return self.width
        return max(part.finger.x + part.width if isinstance(part, Mos) else part.x + part.width for part in self.parts)

    def base(self, mos):
        return self.y + mos.finger.lift

    def sides(self):
        """Nets that each side of the row hands to its channel."""
        found = {"up": set(), "down": set()}
        if self.kind in ("ptap", "ntap"):
            found["up" if self.rail_up else "down"].add(self.rail)
            return found
        for part in self.parts:
            if isinstance(part, Chain):
                for net, side in part.pins.items():
                    found[side].add(net)
                continue
            drain, gate, source = part.nets
            if part.finger.device is None:
                found[part.routes["rail"]].add(self.rail)
                continue
            for net in (drain, source):
                found[part.routes[net]].add(net)
            found[part.bar].add(gate)
        return found


# DEVICES INTO PARTS
DUMMY = "dummy of "


def mos_parts(devices, names, routes, bar):
    """Fingers of the named devices, left to right, each device's ng fingers side by side. None is a dummy of the
    next device's size at the start of the row and of the previous one elsewhere, and DUMMY + name a dummy of that
    device's size."""
    parts = []
    for index, name in enumerate(names):
        if name is None or name.startswith(DUMMY):
            if name is not None:
                model = devices[name[len(DUMMY):]]
            else:
                model = devices[next(n for n in names[index:] if n is not None) if index == 0 else names[index - 1]]
            name, size, nets = None, finger_size(model), (None, None, None)
            count = 1
        else:
            device = devices[name]
            size, nets, count = finger_size(device), device.nets[:3], device.ng
        width, height, band, gate = finger_shape(*size)
        for _ in range(count):
            finger = Finger(name, 0, width, height, band, gate)
            parts.append(Mos(finger, nets, {**routes, "rail": routes.get("rail", "down")}, bar))
    return parts


def chain(devices, start, across, pins):
    """Segments of a series chain from its start net, in order along the chain."""
    left, net, ordered = dict(devices), start, []
    while left:
        name = next((n for n, d in left.items() if net in d.nets[:2]), None)
        if name is None:
            raise ValueError(f"the resistor chain breaks at {net}")
        a, b = left.pop(name).nets[:2]
        far = b if a == net else a
        ordered.append((name, net, far))
        net = far
    sizes = {(nm(d.w_um), nm(d.l_um)) for d in devices.values()}
    if len(sizes) != 1:
        raise ValueError(f"the segments of one chain differ in size: {sorted(sizes)}")
    (w, l), = sizes
    return Chain(ordered, w, l, across, pins)


def place(parts, x=0, gap=FINGER_GAP):
    for part in parts:
        if isinstance(part, Mos):
            part.finger.x = x
        else:
            part.x = x
        x += part.width + gap
    return parts


def ptat_rows(design):
    """Rows of the cell bottom up, before ptap strips are added. The order of the devices is fixed, and their sizes
    and counts follow the record."""
    devices = {d.name: d for d in ptat_devices(design)}

    def named(prefix):
        return sorted((n for n in devices if n == prefix or n.startswith(prefix + "_")),
                      key=lambda n: int(n.rpartition("_")[2]) if "_" in n else 0)

    def check(names, kind):
        for name in names:
            if devices[name].type != kind:
                raise ValueError(f"{name} should be {kind}")

    units11, feeds = named("M11"), named("MF")
    check(["M10", *units11, "MC11", *feeds, "MFC", "MCB", "MCF", "MD1", "MD2", "MD5", "MIN",
           *(f"MB{k}" for k in range(6))], "nmos")
    check(["MP1", "MP2", "MP3", "MR", "MS2", "MU", "MS3", "MS4", "MD3", "MD4", "MIP"], "pmos")
    check(["MS1"], "cmim")

    # R AND ITS TRIM MATRIX
    r = chain({n: devices[n] for n in named("R")}, "rs", True, {"rs": "down", "rt6": "up"})
    trims = {n: d for n, d in devices.items() if d.type == "rppd" and n.startswith("RT")}
    taps = {f"rt{k}": "up" for k in range(1, 7)}
    rt = chain(trims, "vss", False, {"vss": "down", **taps})
    switches = [f"MB{k}" for k in range(6)]

    # NMOS ROWS
    half = len(units11) // 2
    mirror = [None, *units11[:half], "M10", *units11[half:], None]
    down_sd = {net: "down" for net in ("rt1", "rt2", "rt3", "rt4", "rt5", "rt6", "vss")}
    switch_row = mos_parts(devices, switches, down_sd, "up")
    small = ["MC11", "MFC", "MIN", "MD1", "MD2", "MD5", "MCF"]
    up_sd = {net: "up" for net in ("pbias", "c11", "lbias", "cf", "enb", "vss", "xs", "nbias", "vcas")}
    small_parts = mos_parts(devices, small, up_sd, "down")
    rows = [
        Row("rppd", place([r])),
        Row("ptap", [], "vss"),
        Row("rppd", place([rt])),
        Row("nmos", place(switch_row), "vss"),
        Row("nmos", place(small_parts), "vss"),
        Row("nmos", place(mos_parts(devices, mirror, {"c11": "up", "nbias": "up", "rs": "down", "vss": "down",
                                                       "rail": "down"}, "up")), "vss"),
        Row("nmos", place(mos_parts(devices, [None, *feeds, None], {"cf": "up", "vss": "down", "rail": "down"}, "up")
                          + mos_parts(devices, ["MCB"], {"vcas": "up", "vss": "down"}, "up")), "vss"),
    ]

    # PMOS ROW
    # the mirror's left dummy has the mirror's size, not the long replica's beside it
    pmos = ["MR", DUMMY + "MP1", "MP1", "MP2", "MP3", None, "MS2", "MS3", "MS4", "MU", "MD3", "MD4", "MIP"]
    routes = {net: "down" for net in ("nbias", "pbias", "vcas", "lbias", "xs", "su", "enb")} | {"vdd": "up", "rail": "up"}
    parts = mos_parts(devices, pmos, routes, "down")
    for part in parts:
        if part.nets[1] in ("pbias", "enb"):
            part.bar = "up"
    rows.append(Row("pmos", place(parts), "vdd"))
    for row in rows:
        settle_dummies(row)
    rows.append(Row("ntap", [], "vdd", rail_up=False))
    return rows


def settle_dummies(row):
    """A dummy's pad goes to the side away from its neighbour's gate bar."""
    fingers = row.fingers
    for index, part in enumerate(fingers):
        if part.finger.device is None:
            after = fingers[index + 1] if index + 1 < len(fingers) else None
            neighbour = after if after is not None and after.finger.device else fingers[index - 1]
            part.bar = "down" if neighbour.bar == "up" else "up"


# PLAN
class Router:
    def __init__(self):
        self.track_y = {}  # (channel, set, net): y
        self.points = {}  # (channel, set, net): [x]
        self.stubs = []  # (x, via y, key)

    def stub(self, key, x, y):
        self.points.setdefault(key, []).append(x)
        self.stubs.append((x, y, key))


def stretch(low, high, toward_low):
    if high - low < STUB_MIN:
        return (high - STUB_MIN, high) if toward_low else (low, low + STUB_MIN)
    return low, high


def channel_height(low, high, floor=PAD_CHANNEL):
    tracks = 2 * TRACK_EDGE + max(len(low) - 1, 0) * TRACK_PITCH + max(len(high) - 1, 0) * TRACK_PITCH
    if low and high:
        tracks += SET_SPACE
    return max(floor, tracks)


def gate_top(row):
    return max(row.base(part) + part.finger.band[1] for part in row.fingers)


def stack(rows):
    """y of every row bottom up, with a ptap strip wherever an NMOS gate would be out of LU.b's reach. Returns the
    rows and the channels as (below, above, low nets, high nets, bottom y), one under the first row and one over
    the last."""
    width = max(row.right for row in rows if row.parts)
    placed, channels = [], []
    last_tap, pending = None, list(rows)
    while pending:
        row = pending.pop(0)
        for part in row.fingers:
            part.finger.lift = row.height - part.height if part.bar == "up" else 0
        if row.kind in ("ptap", "ntap"):
            row.width = width
        down = sorted(row.sides()["down"])
        if not placed:
            row.y = 0
            channels.append((None, row, [], down, -channel_height([], down)))
        else:
            below = placed[-1]
            up = sorted(below.sides()["up"])
            floor = WELL_CHANNEL if row.kind == "pmos" and below.kind != "pmos" else PAD_CHANNEL
            start = below.y + below.height
            row.y = start + channel_height(up, down, floor)
            if row.kind == "nmos" and (last_tap is None or gate_top(row) - last_tap > REACH):
                if below.kind == "ptap":
                    raise ValueError("an NMOS row is out of reach of the ptap strip right under it")
                pending[:0] = [Row("ptap", [], "vss"), row]
                continue
            channels.append((below, row, up, down, start))
        if row.kind == "ptap":
            last_tap = row.y + RING
        placed.append(row)
    last = placed[-1]
    channels.append((last, None, sorted(last.sides()["up"]), [], last.y + last.height))
    return placed, channels


def pin(plan, router, key, x, y):
    plan.add("Metal1", x - COLUMN_PAD[0], y - COLUMN_PAD[1], x + COLUMN_PAD[0], y + COLUMN_PAD[1])
    plan.via("Via1", x, y)
    router.stub(key, x, y)


def pad(plan, row, part, side):
    """Gate contact past the gate's end, fed by a poly strip from the gate."""
    finger = part.finger
    gate = (finger.x + finger.gate[0], finger.x + finger.gate[1])
    if side == "up":
        y = row.y + row.height + POLY_END + PAD // 2
        plan.add("GatPoly", gate[0], row.base(part) + finger.band[1], gate[1], y)
    else:
        y = row.y - POLY_END - PAD // 2
        plan.add("GatPoly", gate[0], row.base(part) + finger.band[0], gate[1], y)
    plan.placed.append(Placed("via_stack", {"b_layer": "GatPoly", "t_layer": "Metal1", "vn_columns": 1, "vn_rows": 1},
                              finger.gate_x, y, "gate"))
    return finger.gate_x, y


def draw_mos_row(plan, router, row, keys):
    fingers = row.fingers
    gaps = [fingers[0].finger.x - FINGER_GAP // 2]
    gaps += [(a.finger.x + a.width + b.finger.x) // 2 for a, b in zip(fingers, fingers[1:])]
    gaps.append(fingers[-1].finger.x + fingers[-1].width + FINGER_GAP // 2)

    # DEVICES AND SOURCE OR DRAIN PINS
    for part in fingers:
        finger, y = part.finger, row.base(part)
        params = {"w": um_text(finger.band[1] - finger.band[0]), "l": um_text(finger.gate[1] - finger.gate[0]), "ng": "1"}
        plan.placed.append(Placed(row.kind, params, finger.x, y, finger.device or "dummy"))
        plan.extents.append((finger.x, y + finger.band[0] - POLY_END, finger.x + finger.width, y + finger.band[1] + POLY_END))
        mid = y + finger.height // 2 // GRID * GRID
        if finger.device is None:
            continue
        drain, _, source = part.nets
        for x, net in zip(finger.columns, (source, drain)):
            pin(plan, router, keys[part.routes[net]](net), x, mid)

    # DUMMIES
    # A dummy's gate, source and drain are one piece of Metal1, with its pad away from its neighbour's gate bar.
    for index, part in enumerate(fingers):
        finger = part.finger
        if finger.device is not None:
            continue
        side = part.bar
        _, pad_y = pad(plan, row, part, side)
        mid = row.base(part) + finger.height // 2 // GRID * GRID
        far = pad_y + PAD_M1[1] if side == "up" else pad_y - PAD_M1[1]
        plan.add("Metal1", finger.x + 70, mid, finger.x + finger.width - 70, far)
        outer = finger.columns[0] if index == 0 else finger.columns[1]
        pin(plan, router, keys[part.routes["rail"]](row.rail), outer, mid)

    # GATE BARS
    groups = {}
    for part in fingers:
        if part.finger.device is not None:
            groups.setdefault((part.nets[1], part.bar), []).append(part)
    used, spans = set(), {"up": [], "down": []}
    for (net, side), parts in groups.items():
        xs = [pad(plan, row, part, side)[0] for part in parts]
        y = row.y + row.height + POLY_END + PAD // 2 if side == "up" else row.y - POLY_END - PAD // 2
        centre = (min(xs) + max(xs)) / 2
        ranked = sorted(gaps, key=lambda g: (not min(xs) < g < max(xs), abs(g - centre)))
        gap = next((g for g in ranked if g not in used), None)
        if gap is None:
            raise ValueError(f"no free space between fingers for the {net} gate bar")
        used.add(gap)
        x1, x2 = min(min(xs) - PAD_M1[0], gap - VIA_LONG), max(max(xs) + PAD_M1[0], gap + VIA_LONG)
        blobs = [(p.finger.x + 70, p.finger.x + p.width - 70) for p in fingers if p.finger.device is None and p.bar == side]
        if any(x1 < other[1] + BAR_SPACE and other[0] < x2 + BAR_SPACE for other in spans[side] + blobs):
            raise ValueError(f"the {net} gate bar runs into another one")
        spans[side].append((x1, x2))
        plan.add("Metal1", x1, y - PAD_M1[1], x2, y + PAD_M1[1])
        plan.add("Metal1", gap - VIA_LONG, y - VIA_SHORT, gap + VIA_LONG, y + VIA_SHORT)
        plan.via("Via1", gap, y)
        router.stub(keys[side](net), gap, y)


def draw_chain(plan, router, row, part, keys):
    """Stripes of a chain with Metal1 joints at alternate ends, and a pin wherever a net leaves the chain."""
    heads = []  # per stripe: (near end, far end) Metal1 boxes
    for index, (name, _, _) in enumerate(part.segments):
        params = {"w": um_text(part.w), "l": um_text(part.l), "b": "0"}
        if part.across:
            bx, by = part.x + RES_HEAD, row.y + index * STRIPE_PITCH
            plan.placed.append(Turned("rppd", params, bx + part.l, by, name, 1))
            plan.extents.append((bx - RES_EDGE[1], by - RES_EDGE[0], bx + part.l + RES_EDGE[1], by + part.w + RES_EDGE[0]))
            low = (bx - RES_M1[1] - RES_M1[2], by + RES_M1[0], bx - RES_M1[1], by + part.w - RES_M1[0])
            high = (bx + part.l + RES_M1[1], by + RES_M1[0], bx + part.l + RES_M1[1] + RES_M1[2], by + part.w - RES_M1[0])
        else:
            bx, by = part.x + index * STRIPE_PITCH, row.y + RES_HEAD
            plan.placed.append(Placed("rppd", params, bx, by, name))
            plan.extents.append((bx - RES_EDGE[0], by - RES_EDGE[1], bx + part.w + RES_EDGE[0], by + part.l + RES_EDGE[1]))
            low = (bx + RES_M1[0], by - RES_M1[1] - RES_M1[2], bx + part.w - RES_M1[0], by - RES_M1[1])
            high = (bx + RES_M1[0], by + part.l + RES_M1[1], bx + part.w - RES_M1[0], by + part.l + RES_M1[1] + RES_M1[2])
        heads.append((low, high) if index % 2 == 0 else (high, low))

    # One pSD and one EXTBlock over the whole chain: the stripes' own lie closer than pSD.b and EXTB.b allow.
    x1, y1, x2, y2 = (f(box[i] for box in plan.extents[-part.count:]) for f, i in ((min, 0), (min, 1), (max, 2), (max, 3)))
    plan.add("EXTBlock", x1, y1, x2, y2)
    inset = RES_EDGE[0] - RES_PSD
    if part.across:
        plan.add("pSD", x1, y1 + inset, x2, y2 - inset)
    else:
        plan.add("pSD", x1 + inset, y1, x2 - inset, y2)

    def centre(box):
        return snap((box[0] + box[2]) / 2), snap((box[1] + box[3]) / 2)

    def leave(net, box):
        x, y = centre(box)
        pin(plan, router, keys[part.pins[net]](net), x, y)

    first, last = part.segments[0][1], part.segments[-1][2]
    leave(first, heads[0][0])
    for index, (_, _, net) in enumerate(part.segments[:-1]):
        a, b = heads[index][1], heads[index + 1][0]
        joint = (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
        plan.add("Metal1", *joint)
        if net in part.pins:
            leave(net, joint)
    leave(last, heads[-1][1])


def draw_tap(plan, router, row, keys):
    if row.kind == "ptap":
        plan.placed.append(Placed("ptap1", {"w": um_text(row.width), "l": um_text(RING)}, 0, row.y, "ptap"))
        plan.extents.append((-TAP_PSD, row.y - TAP_PSD, row.width + TAP_PSD, row.y + RING + TAP_PSD))
    else:
        plan.placed.append(Placed("ntap1", {"w": um_text(row.width), "l": um_text(NTAP)}, 0, row.y, "ntap"))
        plan.extents.append((-NTAP_EDGE, row.y - NTAP_EDGE, row.width + NTAP_EDGE, row.y + NTAP + NTAP_EDGE))
    side = "up" if row.rail_up else "down"
    for x in (1000, row.width // 2 // GRID * GRID, row.width - 1000):
        pin(plan, router, keys[side](row.rail), x, row.y + row.height // 2)


@dataclass
class PtatPlan(Plan):
    rows: list = field(default_factory=list)
    buses: dict = field(default_factory=dict)


def ptat_plan(design):
    """Placement and routing of the ptat cell in nm, without KLayout."""
    rows, channels = stack(ptat_rows(design))
    plan, router = PtatPlan(rows=rows), Router()

    # TRACKS
    under, over = {}, {}  # row: its channel below, above
    for number, (below, above, low, high, start) in enumerate(channels):
        top = above.y if above else start + channel_height(low, [])
        for k, net in enumerate(low):
            router.track_y[(number, "low", net)] = start + TRACK_EDGE + k * TRACK_PITCH
        for k, net in enumerate(reversed(high)):
            router.track_y[(number, "high", net)] = top - TRACK_EDGE - k * TRACK_PITCH
        if below is not None:
            over[id(below)] = number
        if above is not None:
            under[id(above)] = number

    # ROWS
    for row in rows:
        keys = {"up": lambda net, c=over[id(row)]: (c, "low", net), "down": lambda net, c=under[id(row)]: (c, "high", net)}
        if row.kind in ("ptap", "ntap"):
            draw_tap(plan, router, row, keys)
        elif row.kind == "rppd":
            for part in row.parts:
                draw_chain(plan, router, row, part, keys)
        else:
            draw_mos_row(plan, router, row, keys)

    # WELLS AND IMPLANTS
    pmos = [row for row in rows if row.kind == "pmos"]
    ntap = [row for row in rows if row.kind == "ntap"]
    for row in pmos:
        fingers = row.fingers
        low = min(row.base(p) + p.finger.band[0] - PSD_OVER[1] for p in fingers)
        high = max(row.base(p) + p.finger.band[1] + PSD_OVER[1] for p in fingers)
        plan.add("pSD", fingers[0].finger.x - PSD_OVER[0], low, row.right + PSD_OVER[0], high)
    well_right = max(row.right for row in pmos + ntap)
    plan.add("NWell", -NWELL_OVER, min(row.y for row in pmos) - NWELL_OVER, well_right + NWELL_OVER,
             max(row.y + row.height for row in ntap) + NWELL_OVER)

    # STUBS, TRACKS AND BUSES
    nets = {}
    for key in router.points:
        nets.setdefault(key[2], []).append(key)
    buses = {}
    for net in sorted(nets, key=lambda n: (n not in ("vss", "vdd"), n)):
        if len(nets[net]) > 1:
            buses[net] = -BUS_MARGIN - len(buses) * BUS_PITCH
    plan.buses = buses
    for x, y, key in router.stubs:
        track = router.track_y[key]
        low, high = stretch(min(y, track) - VIA_LONG, max(y, track) + VIA_LONG, key[1] == "low")
        plan.add("Metal2", x - WIRE, low, x + WIRE, high)
        plan.via("Via2", x, track)
    ys = {}
    for key, xs in router.points.items():
        net, y = key[2], router.track_y[key]
        ys.setdefault(net, []).append(y)
        reach = [*xs, *([buses[net]] if net in buses else [])]
        x1, x2 = stretch(min(reach) - VIA_LONG, max(reach) + VIA_LONG, False)
        plan.add("Metal3", x1, y - WIRE, x2, y + WIRE)
        if net in buses:
            plan.via("Via3", buses[net], y)
    for net, x in buses.items():
        low, high = stretch(min(ys[net]) - VIA_LONG, max(ys[net]) + VIA_LONG, False)
        plan.add("Metal4", x - WIRE, low, x + WIRE, high)
    draw_startup_cap(plan, design, buses, ys)

    # PORT LABELS
    for net in PTAT_PORTS:
        if net not in nets:
            raise ValueError(f"port {net} meets no track")
        key = min(nets[net], key=lambda k: router.track_y[k])
        y = router.track_y[key]
        x = buses[net] if net in buses else min(router.points[key])
        plan.label(net, "Metal3", (x - VIA_LONG, y - WIRE, x + VIA_LONG, y + WIRE))
    dx = -plan.bbox[0]
    plan.move(dx, -plan.bbox[1])
    plan.buses = {net: x + dx for net, x in buses.items()}
    return plan


def clear_y(wanted, low, high, taken):
    """The y nearest wanted within low to high that keeps STACK_CLEAR from every y in taken."""
    for step in range(0, 2 * (high - low) // GRID + 2):
        y = wanted + (step + 1) // 2 * GRID * (1 if step % 2 else -1)
        if low <= y <= high and all(abs(y - other) >= STACK_CLEAR for other in taken):
            return y
    raise ValueError(f"no y from {low} to {high} clear of the bus's vias")


def draw_startup_cap(plan, design, buses, ys):
    """MS1 over the buses, its MIM right of the xs bus. The xs bus rises to TopMetal1 as mvb's s1 bus does onto C,
    turned a quarter, and the vss bus reaches the Metal5 plate by a via_stack under it. The cap sits as low as the
    xs bus allows, so that it stays clear of the lines that the level above runs over the cell's middle."""
    cap = ptat_devices(design)
    cap = next(d for d in cap if d.name == "MS1")
    side_w, side_l = nm(cap.w_um), nm(cap.l_um)
    x_bus, y_low, y_high = buses["xs"], min(ys["xs"]) + TM1_HALF, max(ys["xs"]) - TM1_HALF
    y_s = clear_y(y_low, y_low, y_high, ys["xs"])
    x_m, y_m = x_bus + CAP_FEED, snap(y_s - side_l / 2)
    plan.placed.append(Placed("cmim", {"w": um_text(side_w), "l": um_text(side_l)}, x_m, y_m, "MS1"))
    plan.extents.append((x_m - CAP_MARGIN, y_m - CAP_MARGIN, x_m + side_w + CAP_MARGIN, y_m + side_l + CAP_MARGIN))
    plan.placed.append(Placed("via_stack", {"b_layer": "Metal4", "t_layer": "TopMetal1", "vn_columns": 1, "vn_rows": 1,
                                            "vt1_columns": 1, "vt1_rows": 1}, x_bus, y_s, "xs"))
    plan.add("TopMetal1", x_bus - TM1_HALF, y_s - TM1_HALF, x_m + CAP_TM1_INSET + 2 * TM1_HALF, y_s + TM1_HALF)

    # A cap narrower than the buses' span gets a Metal5 strap from its plate to the vss bus.
    x_vss = buses["vss"]
    if x_vss < x_m:
        raise ValueError("the vss bus lies left of MS1")
    y_vss = clear_y(snap(y_m + side_l / 2), y_m + TM1_HALF, y_m + side_l - TM1_HALF, ys["vss"])
    if not min(ys["vss"]) <= y_vss <= max(ys["vss"]):
        raise ValueError("the vss bus does not reach MS1's plate")
    plan.placed.append(Placed("via_stack", {"b_layer": "Metal4", "t_layer": "Metal5", "vn_columns": 1, "vn_rows": 1},
                              x_vss, y_vss, "vss"))
    if x_vss > x_m + side_w + CAP_MARGIN - TM1_HALF:
        plan.add("Metal5", x_m + side_w, y_vss - STRAP, x_vss + STRAP, y_vss + STRAP)


def ptat_area_um2(design):
    """Bounding-box area of the drawn ptat cell, in um2."""
    return ptat_plan(design).area_um2
