import math
from dataclasses import dataclass, field

from .. import kit
from ..cells import CMP_PORTS, cmp_devices, cmp_topology
from .floorplan import (BUS_PITCH, FINGER_GAP, NWELL_OVER, PSD_OVER, TRACK_EDGE, TRACK_PITCH, VIA_LONG, WIRE,
                        Finger, Plan, finger_shape, finger_size, pair_order)
from .ptat_plan import Mos, Router, Row, channel_height, draw_mos_row, draw_tap, place, settle_dummies, stack, stretch

BUS_SPACE = 300  # Metal4 end to end between two buses on one x
NTAP_REACH = 19000  # PMOS Activ to the nearest ntap strip, inside LU.a's 20 um
MIN_L = 130  # least sg13_lv gate length


def checked_devices(design):
    """The comparator's devices by name, stopping on a size that is no number or below the kit's least."""
    sizes = design.get("cmp", {}).get("devices") if isinstance(design.get("cmp"), dict) else None
    if not isinstance(sizes, dict):
        raise ValueError("the design record has no cmp devices")
    for name, _, _ in cmp_topology():
        size = sizes.get(name)
        if size is not None and not isinstance(size, dict):
            raise ValueError(f"{name}: the size {size!r} is no table of w_um, l_um and ng")
        for key, value in (size or {}).items():
            if key in ("w_um", "l_um", "ng") and (isinstance(value, bool) or not isinstance(value, (int, float))
                                                   or not math.isfinite(value)):
                raise ValueError(f"{name}: {key} is {value!r}, not a number")
    devices = {d.name: d for d in cmp_devices(design)}
    for device in devices.values():
        w, l = finger_size(device)
        if w < round(kit.MOS_MIN_W_UM * 1000) or l < MIN_L:
            raise ValueError(f"{device.name}: a finger of w {w} nm and l {l} nm is below the kit's "
                             f"{kit.MOS_MIN_W_UM * 1000:g} nm and {MIN_L} nm")
    return devices


# UNITS
# A unit is a run of fingers that stays in one row: one device, or a matched pair interleaved.
def finger(devices, name, routes, bar):
    device = devices[name]
    width, height, band, gate = finger_shape(*finger_size(device))
    return Mos(Finger(name, 0, width, height, band, gate), device.nets[:3], dict(routes), bar)


def dummy(model):
    """A dummy of its neighbour's size, tied to the row's rail."""
    shape = model.finger
    return Mos(Finger(None, 0, shape.width, shape.height, shape.band, shape.gate), (None, None, None),
               {"rail": model.routes["rail"]}, "up")


def single(devices, name, routes, bar):
    return [finger(devices, name, routes, bar) for _ in range(devices[name].ng)]


def matched(devices, a, b):
    first, second = devices[a], devices[b]
    if finger_size(first) != finger_size(second) or first.ng != second.ng:
        raise ValueError(f"{a} and {b} are matched and must have the same w, l and ng")
    return [a if slot == "A" else b for slot in pair_order(first.ng)]


def pair(devices, a, b, routes, bars, dummies):
    """Two matched devices interleaved, A B B A ..., with bars on the sides that bars gives."""
    parts = [finger(devices, name, routes, bars[name]) for name in matched(devices, a, b)]
    if dummies:
        parts = [dummy(parts[0]), *parts, dummy(parts[-1])]
    return parts


def units(devices):
    """NMOS and PMOS units in their order bottom up. NMOS drains go up and sources down, PMOS the other way."""
    n_routes = {"vss": "down", "rail": "down", "cs": "up", "o1n": "up", "o1": "up", "o2": "up", "o3": "up",
                "o4": "up", "out": "up"}
    p_routes = {"vdd": "up", "rail": "up", "o1n": "down", "o1": "down", "o2": "down", "o3": "down", "o4": "down",
                "out": "down"}
    n_units = [single(devices, "MT1", n_routes, "up"), single(devices, "MT2", n_routes, "up")]
    # MN1 and MN2 keep their gate bars on opposite sides, because interleaved fingers leave no room for two on one.
    in_pair = dict(n_routes, cs="down")
    n_units.append(pair(devices, "MN1", "MN2", in_pair, {"MN1": "up", "MN2": "down"}, True))
    n_units += [single(devices, f"MB{k}N", n_routes, "up") for k in (1, 2, 3)]
    p_units = [single(devices, f"MB{k}P", p_routes, "down") for k in (1, 2, 3)]
    p_units.append(pair(devices, "MP1", "MP2", p_routes, {"MP1": "down", "MP2": "down"}, False))
    p_units.append(single(devices, "MP3", p_routes, "down"))
    return n_units, p_units


def unit_width(parts):
    return sum(part.width for part in parts) + FINGER_GAP * (len(parts) - 1)


def pack(unit_list, width):
    """Units into rows no wider than width, in order."""
    rows, current = [], []
    for parts in unit_list:
        if current and unit_width(current + parts) > width:
            rows.append(current)
            current = []
        current = current + parts
    if current:
        rows.append(current)
    return rows


def cmp_rows(design):
    """Rows bottom up: a ptap strip, NMOS rows, PMOS rows and an ntap strip. Tap strips that reach needs come later."""
    devices = checked_devices(design)
    for kind, names in (("nmos", ("MN1", "MN2", "MT1", "MT2", "MB1N", "MB2N", "MB3N")),
                        ("pmos", ("MP1", "MP2", "MP3", "MB1P", "MB2P", "MB3P"))):
        for name in names:
            if devices[name].type != kind:
                raise ValueError(f"{name} should be {kind}")
    n_units, p_units = units(devices)
    width = max(unit_width(parts) for parts in n_units + p_units)
    rows = [Row("ptap", [], "vss")]
    rows += [Row("nmos", place(parts), "vss") for parts in pack(n_units, width)]
    rows += [Row("pmos", place(parts), "vdd") for parts in pack(p_units, width)]
    for row in rows:
        settle_dummies(row)
    rows.append(Row("ntap", [], "vdd", rail_up=False))
    return rows


def pmos_reach(rows):
    """Index in rows of the first PMOS row whose Activ lies beyond NTAP_REACH of every ntap strip, or None."""
    taps = [(row.y, row.y + row.height) for row in rows if row.kind == "ntap"]
    for index, row in enumerate(rows):
        if row.kind != "pmos":
            continue
        low = min(row.base(part) + part.finger.band[0] for part in row.fingers)
        high = max(row.base(part) + part.finger.band[1] for part in row.fingers)
        if not any(tap_low - low <= NTAP_REACH and high - tap_high <= NTAP_REACH for tap_low, tap_high in taps):
            return index
    return None


def stacked(design):
    """Rows with their y, and an ntap strip under any PMOS row that the top strip cannot reach."""
    rows = cmp_rows(design)
    while True:
        placed, channels = stack(list(rows))
        index = pmos_reach(placed)
        if index is None:
            return placed, channels
        if placed[index - 1].kind == "ntap":
            raise ValueError("a PMOS row of the comparator is out of reach of the ntap strips on both sides")
        at = next(k for k, row in enumerate(rows) if row is placed[index])
        rows.insert(at, Row("ntap", [], "vdd", rail_up=True))


# BUSES
def bus_places(spans, ports, left):
    """x of every bus, from left at BUS_PITCH. Each port has an x of its own, so that the level above can run it
    further. Other buses share an x where their spans keep BUS_SPACE apart."""
    places = {net: left + k * BUS_PITCH for k, net in enumerate(ports)}
    taken = {}  # x: [(low, high)]
    for net in sorted(set(spans) - set(ports), key=lambda n: (spans[n][0] - spans[n][1], n)):
        low, high = spans[net]
        x = left + len(ports) * BUS_PITCH
        while any(low < b + BUS_SPACE and a < high + BUS_SPACE for a, b in taken.get(x, [])):
            x += BUS_PITCH
        places[net] = x
        taken.setdefault(x, []).append((low, high))
    return places


@dataclass
class CmpPlan(Plan):
    rows: list = field(default_factory=list)
    buses: dict = field(default_factory=dict)  # net: x
    spans: dict = field(default_factory=dict)  # net: Metal4 bus from y, to y

    def move(self, dx, dy):
        super().move(dx, dy)
        self.buses = {net: x + dx for net, x in self.buses.items()}
        self.spans = {net: (low + dy, high + dy) for net, (low, high) in self.spans.items()}


def cmp_plan(design):
    """Placement and routing of the cmp cell in nm, without KLayout."""
    rows, channels = stacked(design)
    plan, router = CmpPlan(rows=rows), Router()

    # TRACKS
    under, over = {}, {}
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
        else:
            draw_mos_row(plan, router, row, keys)

    # WELLS AND IMPLANTS
    wells = [row for row in rows if row.kind in ("pmos", "ntap")]
    for row in (row for row in wells if row.kind == "pmos"):
        fingers = row.fingers
        low = min(row.base(p) + p.finger.band[0] - PSD_OVER[1] for p in fingers)
        high = max(row.base(p) + p.finger.band[1] + PSD_OVER[1] for p in fingers)
        plan.add("pSD", fingers[0].finger.x - PSD_OVER[0], low, row.right + PSD_OVER[0], high)
    width = max(row.right for row in rows)
    plan.add("NWell", -NWELL_OVER, min(row.y for row in wells) - NWELL_OVER, width + NWELL_OVER,
             max(row.y + row.height for row in wells) + NWELL_OVER)

    # STUBS AND TRACKS
    nets = {}
    for key in router.points:
        nets.setdefault(key[2], []).append(key)
    for net in CMP_PORTS:
        if net not in nets:
            raise ValueError(f"port {net} meets no track")
    spans = {}
    for net, keys in nets.items():
        if len(keys) > 1 or net in CMP_PORTS:
            ys = [router.track_y[key] for key in keys]
            spans[net] = stretch(min(ys) - VIA_LONG, max(ys) + VIA_LONG, False)
    buses = bus_places(spans, CMP_PORTS, VIA_LONG)
    for x, y, key in router.stubs:
        track = router.track_y[key]
        low, high = stretch(min(y, track) - VIA_LONG, max(y, track) + VIA_LONG, key[1] == "low")
        plan.add("Metal2", x - WIRE, low, x + WIRE, high)
        plan.via("Via2", x, track)
    for key, xs in router.points.items():
        net, y = key[2], router.track_y[key]
        reach = [*xs, *([buses[net]] if net in buses else [])]
        x1, x2 = stretch(min(reach) - VIA_LONG, max(reach) + VIA_LONG, False)
        plan.add("Metal3", x1, y - WIRE, x2, y + WIRE)
        if net in buses:
            plan.via("Via3", buses[net], y)

    # BUSES
    for net, x in buses.items():
        plan.add("Metal4", x - WIRE, spans[net][0], x + WIRE, spans[net][1])

    # PORT LABELS
    for net in CMP_PORTS:
        key = min(nets[net], key=lambda k: router.track_y[k])
        x, y = buses[net], router.track_y[key]
        plan.label(net, "Metal3", (x - VIA_LONG, y - WIRE, x + VIA_LONG, y + WIRE))

    plan.buses, plan.spans = buses, {net: spans[net] for net in buses}
    plan.move(-plan.bbox[0], -plan.bbox[1])
    return plan


def cmp_area_um2(design):
    """Bounding-box area of the drawn cmp cell, in um2."""
    return cmp_plan(design).area_um2
