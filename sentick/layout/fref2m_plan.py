from dataclasses import dataclass, field

from ..cells import CELL_PORTS, FREF2M_PORTS, fref2m_instances
from .cmp_plan import cmp_plan
from .floorplan import CAP_MARGIN, TM1_HALF, TRACK_PITCH, VIA, VIA_LONG, WIRE, Plan, mvb_plan, nm
from .ptat_plan import LAYERS as PTAT_LAYERS
from .ptat_plan import ptat_plan, stretch

LAYERS = {**PTAT_LAYERS, "Via4": (66, 0)}

# RULES AND PITCHES (nm)
SPACE = {"Metal1": 180, "Metal2": 210, "Metal3": 210, "Metal4": 210, "Metal5": 210, "Via1": 220, "Via2": 220,
         "Via3": 220, "Via4": 220}
CELL_SPACE = 1000  # a cell's bounding box to the nearest column of the level above
COLUMN_PITCH = 600
PATCH = (145, 250)  # Metal2 and Metal3 around the vias that lift a Metal1 port, 0.145 um2
LABEL_HEIGHT = 400
INPUTS = ("inp", "inn")  # cmp ports on d1 and d2
INPUT_APART = 5 * TRACK_PITCH  # d2's line to d1's run over mvb


@dataclass
class Instance:
    cell: str
    plan: Plan
    nets: dict  # the cell's port: net of the level above
    x: int
    y: int
    mirror: bool = False  # turned over about the cell's own y axis

    def point(self, x, y):
        return (self.x - x if self.mirror else self.x + x), self.y + y

    def box(self, box):
        (x1, y1), (x2, y2) = self.point(box[0], box[1]), self.point(box[2], box[3])
        return min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)

    @property
    def bbox(self):
        return self.box(self.plan.bbox)


@dataclass
class Column:
    """A Metal4 line of one net: a cell's own bus that the level above runs further, or one of the level above."""
    net: str
    x: int
    ys: list  # y that it must reach
    own: bool  # drawn whole by the level above


@dataclass
class Fref2mPlan(Plan):
    instances: list = field(default_factory=list)
    columns: list = field(default_factory=list)
    links: dict = field(default_factory=dict)  # net: Metal5 y
    runs: dict = field(default_factory=dict)  # net: Metal5 y of a line that ends open
    wires: list = field(default_factory=list)  # (layer, box, net) of the level above
    keepout: list = field(default_factory=list)  # Metal5 of the cells under the level above's lines

    def move(self, dx, dy):
        super().move(dx, dy)
        for instance in self.instances:
            instance.x, instance.y = instance.x + dx, instance.y + dy

    def wire(self, layer, net, x1, y1, x2, y2):
        self.add(layer, x1, y1, x2, y2)
        self.wires.append((layer, (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)), net))

    def cut(self, layer, net, x, y):
        self.wire(layer, net, x - VIA, y - VIA, x + VIA, y + VIA)


# PORTS OF THE CELLS
def ports(plan, cell):
    """{port: (metal, label box)} of a cell's plan, each port labelled once."""
    found = {}
    for net, metal, box in plan.labels:
        if net in found:
            raise ValueError(f"{cell} labels its port {net} twice")
        found[net] = (metal, box)
    missing = [port for port in CELL_PORTS[cell] if port not in found]
    if missing:
        raise ValueError(f"{cell} has no label for {', '.join(missing)}")
    return found


def bus_span(plan, x):
    """y from, to of the cell's Metal4 bus on x."""
    boxes = [box for box in plan.shapes.get("Metal4", []) if box[0] + WIRE == x and box[2] - WIRE == x]
    if not boxes:
        raise ValueError(f"no Metal4 bus on x = {x}")
    return min(box[1] for box in boxes), max(box[3] for box in boxes)


def escape(plan, cell, port, metal, box, side):
    """The way on Metal3 or Metal2 from a port's label to the cell's edge on one side, in the cell's own frame, as
    (metal, y). A port on Metal1 rises to Metal2 by a Via1 in its label. Stops where another shape lies in the
    way. On the label's own metal, shapes that touch the label are the port's own."""
    if metal not in ("Metal1", "Metal3"):
        raise ValueError(f"{cell} port {port} is labelled on {metal}, not Metal1 or Metal3")
    x1, _, x2, _ = plan.bbox
    x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
    way_metal = "Metal2" if metal == "Metal1" else metal
    if metal == "Metal1":
        way = (x1, y - WIRE, x + VIA_LONG, y + WIRE) if side == "left" else (x - VIA_LONG, y - WIRE, x2, y + WIRE)
    else:
        way = (x1, y - WIRE, box[0], y + WIRE) if side == "left" else (box[2], y - WIRE, x2, y + WIRE)
    space = SPACE[way_metal]
    for other in plan.shapes.get(way_metal, []):
        own = way_metal == metal and other[0] <= box[2] and box[0] <= other[2] and other[1] <= box[3] and box[1] <= other[3]
        near = (other[0] < way[2] + space and way[0] - space < other[2]
                and other[1] < way[3] + space and way[1] - space < other[3])
        if near and not own:
            raise ValueError(f"the {port} port of {cell} cannot leave the cell to the {side}: "
                             f"{way_metal} {other} is in the way")
    return way_metal, y


def metal5_boxes(plan):
    """The cell's own Metal5 in its frame: shapes, the plates of its caps and the pads of its stacks. A stack's
    pad is taken as large as its TopMetal1."""
    boxes = list(plan.shapes.get("Metal5", []))
    for placed in plan.placed:
        if placed.cell == "cmim":
            w, l = (nm(float(placed.params[k].rstrip("u"))) for k in ("w", "l"))
            boxes.append((placed.x - CAP_MARGIN, placed.y - CAP_MARGIN, placed.x + w + CAP_MARGIN, placed.y + l + CAP_MARGIN))
        elif placed.params.get("t_layer") in ("Metal5", "TopMetal1"):
            boxes.append((placed.x - TM1_HALF, placed.y - TM1_HALF, placed.x + TM1_HALF, placed.y + TM1_HALF))
    return boxes


def clear_of(box, others, space):
    return all(box[2] + space <= o[0] or o[2] + space <= box[0] or box[3] + space <= o[1] or o[3] + space <= box[1]
               for o in others)


# FLOORPLAN
def fref2m_plan(design):
    """Placement and routing of the fref2m top level in nm. ptat, turned over so that its buses face the middle,
    sits left of a channel, then cmp and the gap in front of mvb's ports, then mvb."""
    cells = {"ptat": ptat_plan(design), "mvb": mvb_plan(design), "cmp": cmp_plan(design)}
    nets = {cell: dict(zip(CELL_PORTS[cell], pins)) for _, cell, pins in fref2m_instances()}
    labels = {cell: ports(drawn, cell) for cell, drawn in cells.items()}
    size = {cell: drawn.bbox[2:] for cell, drawn in cells.items()}
    for cell, drawn in cells.items():
        if drawn.bbox[:2] != (0, 0):
            raise ValueError(f"the {cell} plan does not start at the origin")
    plan = Fref2mPlan()
    columns = {}  # net: [Column]

    def column(net, x, ys, own):
        columns.setdefault(net, []).append(Column(net, x, list(ys), own))

    # PTAT AND THE CHANNEL
    # Ports with a bus of their own in ptat take it as their column; the others leave ptat on Metal3 for a column
    # in the channel.
    ptat = Instance("ptat", cells["ptat"], nets["ptat"], size["ptat"][0], 0, mirror=True)
    x, channel_right = ptat.bbox[2] + CELL_SPACE, ptat.bbox[2]
    bused = set(cells["ptat"].buses)
    for port in CELL_PORTS["ptat"]:
        metal, box = labels["ptat"][port]
        net = ptat.nets[port]
        centre = (box[0] + box[2]) // 2
        if port in bused:
            low, high = bus_span(cells["ptat"], centre)
            column(net, ptat.point(centre, 0)[0], [ptat.point(0, low)[1], ptat.point(0, high)[1]], False)
            continue
        _, y = escape(cells["ptat"], "ptat", port, metal, box, "left")
        plan.wire("Metal3", net, ptat.point(box[0], 0)[0], y - WIRE, x + VIA_LONG, y + WIRE)
        plan.cut("Via3", net, x, y)
        column(net, x, [y], True)
        channel_right = x + VIA_LONG
        x += COLUMN_PITCH

    # CMP
    # cmp stands as high as mvb's top allows, beside mvb's ports.
    comparator = Instance("cmp", cells["cmp"], nets["cmp"], channel_right + CELL_SPACE,
                          max(0, size["mvb"][1] - size["cmp"][1]))
    # The level above runs out's bus on only from its top, see CLK.
    for port in CELL_PORTS["cmp"]:
        bus = cells["cmp"].buses[port]
        ys = cells["cmp"].spans[port][1:] if port == "out" else cells["cmp"].spans[port]
        column(comparator.nets[port], comparator.point(bus, 0)[0], [comparator.y + y for y in ys], False)

    # THE GAP AND MVB
    # mvb's ports on its left come out into the gap. Those on Metal1 rise to Metal2 in their labels and take the
    # columns farthest from mvb, so that no Metal3 way runs past the Metal3 under their Via3. Ports on its right
    # rise to Metal5 lines over mvb's top.
    left, right = [], []
    for port in CELL_PORTS["mvb"]:
        metal, box = labels["mvb"][port]
        side = "left" if box[0] + box[2] < size["mvb"][0] else "right"
        (left if side == "left" else right).append((metal == "Metal1", port, metal, box))
    gap_x = comparator.bbox[2] + CELL_SPACE
    count = len(left)
    core = Instance("mvb", cells["mvb"], nets["mvb"], gap_x + (count - 1) * COLUMN_PITCH + CELL_SPACE, 0)
    for index, (_, port, metal, box) in enumerate(sorted(left, reverse=True)):
        net, x = core.nets[port], gap_x + index * COLUMN_PITCH
        way, y = escape(cells["mvb"], "mvb", port, metal, box, "left")
        if way == "Metal2":
            plan.cut("Via1", net, *core.point((box[0] + box[2]) // 2, y))
            plan.wire("Metal2", net, x - VIA_LONG, y - WIRE, core.point((box[0] + box[2]) // 2 + VIA_LONG, 0)[0], y + WIRE)
            plan.cut("Via2", net, x, y)
            plan.wire("Metal3", net, x - PATCH[0], y - PATCH[1], x + PATCH[0], y + PATCH[1])
        else:
            plan.wire("Metal3", net, x - VIA_LONG, y - WIRE, core.point(box[0], 0)[0], y + WIRE)
        plan.cut("Via3", net, x, y)
        column(net, x, [y], True)
    # The Metal5 lines below stay clear of the Metal5 that ptat and cmp draw themselves (ptat's start-up cap).
    for instance in (ptat, comparator):
        plan.keepout += [instance.box(box) for box in metal5_boxes(instance.plan)]
    tops = {}
    for index, (_, port, metal, box) in enumerate(sorted(right)):
        if metal != "Metal3":
            raise ValueError(f"mvb port {port} on the right is labelled on {metal}, not Metal3")
        net, x = core.nets[port], core.bbox[2] + CELL_SPACE + index * COLUMN_PITCH
        _, y = escape(cells["mvb"], "mvb", port, metal, box, "right")
        plan.wire("Metal3", net, core.point(box[2], 0)[0], y - WIRE, x + VIA_LONG, y + WIRE)
        plan.cut("Via3", net, x, y)
        tops[net] = core.bbox[3] + CELL_SPACE // 2 + index * TRACK_PITCH
        column(net, x, [y], True)

    # LINKS
    # One Metal5 line a net joins its columns: over mvb's top for a net that leaves mvb on the right, else at the
    # height where it leaves mvb, moved up or down where another line is in the way. The comparator's inputs come
    # last.
    height = max(ptat.bbox[3], core.bbox[3], comparator.bbox[3])
    inputs = [comparator.nets[port] for port in INPUTS]
    lines, links = [], {}  # (net, y, span) of every Metal5 line; net: y of the line that joins its columns

    def span_of(found):
        xs = [c.x for c in found]
        return min(xs) - VIA_LONG, max(xs) + VIA_LONG

    def free(y, span):
        return (all(abs(y - other) >= TRACK_PITCH or span[1] + SPACE["Metal5"] <= lo or hi + SPACE["Metal5"] <= span[0]
                    for _, other, (lo, hi) in lines)
                and clear_of((span[0], y - WIRE, span[1], y + WIRE), plan.keepout, SPACE["Metal5"]))

    def nearest(net, wanted, span, anywhere=False):
        for step in range(0, 200):
            y = wanted + (step + 1) // 2 * TRACK_PITCH * (1 if step % 2 else -1)
            if (anywhere or WIRE <= y <= height - WIRE) and free(y, span):
                return y
        raise ValueError(f"no room for the Metal5 line of {net}")

    def line(net, y, span, found):
        lines.append((net, y, span))
        plan.wire("Metal5", net, span[0], y - WIRE, span[1], y + WIRE)
        for c in found:
            c.ys.append(y)
            plan.cut("Via4", net, c.x, y)

    for net in sorted(columns, key=lambda n: (n not in tops, n)):
        found = columns[net]
        if len(found) < 2 or net in inputs:
            continue
        if net in tops:
            wanted = tops[net]
        else:
            ys = [y for c in found if c.own for y in c.ys] or [sum(found[0].ys) // 2]
            wanted = ys[-1]
        span = span_of(found)
        links[net] = nearest(net, wanted, span, net in tops)
        line(net, links[net], span, found)

    # THE COMPARATOR'S INPUTS
    # d2 crosses mvb's top to reach cmp, and d1 gets a run over mvb's top that ends open, so that both nets carry
    # the same Metal5. The own column of the net with less Metal4 runs on below its port until both carry the same.
    # d1's run sits INPUT_APART above d2's line, because on neighbouring tracks the two would couple by 15 fF more.
    own, sides = {}, {}
    for net in inputs:
        found = [c for c in columns[net] if c.own]
        if len(found) != 1 or len(columns[net]) != 2:
            raise ValueError(f"the comparator input {net} has not one column in cmp and one of its own")
        own[net] = found[0]
        sides["gap" if found[0].x < core.bbox[0] else "right"] = net
    if sorted(sides) != ["gap", "right"]:
        raise ValueError("the comparator's inputs must leave mvb one into the gap and one on its right")
    near, far = sides["gap"], sides["right"]

    # d1's line from cmp to the gap runs one track above the vdd line, which adds about 1.4 fF to d1. That makes up
    # for what mvb and cmp themselves draw more on d2.
    span = span_of(columns[near])
    links[near] = nearest(near, links["vdd"] + TRACK_PITCH, span)
    line(near, links[near], span, columns[near])

    # d2 takes the highest track over mvb that leaves d1's run a pitch inside the block, or else the lowest.
    far_span = span_of(columns[far])
    start = own[near].x - VIA_LONG
    run_span = (start, start + (far_span[1] - far_span[0]) - (span[1] - span[0]))
    lowest = core.bbox[3] + CELL_SPACE // 2
    tracks = [y for y in range(lowest, height, TRACK_PITCH) if y + INPUT_APART + VIA_LONG + TRACK_PITCH <= height
              and free(y, far_span) and free(y + INPUT_APART, run_span)]
    links[far] = tracks[-1] if tracks else lowest
    plan.runs[near] = links[far] + INPUT_APART
    line(far, links[far], far_span, columns[far])
    line(near, plan.runs[near], run_span, [own[near]])

    def metal4(net):
        return sum(max(c.ys) - min(c.ys) for c in columns[net])

    short = min(inputs, key=metal4)
    own[short].ys.append(min(own[short].ys) - abs(metal4(near) - metal4(far)))

    # CLK
    # An edge of clk that couples into o2, a weak node, can pull o2 back across MB1's threshold and double the edge.
    # So clk leaves out's bus at its top on a Metal5 line and comes down to the bottom edge on the first place in the
    # gap that is free below that line, instead of running on down through cmp beside o2's bus.
    clk = comparator.nets["out"]
    (out,) = columns[clk]

    def descent():
        for x in (gap_x + k * COLUMN_PITCH for k in range(count)):
            floor = min((min(c.ys) for found in columns.values() for c in found if c.x == x), default=height)
            span = (out.x - VIA_LONG, x + VIA_LONG)
            for y in range(max(out.ys), floor - 2 * VIA_LONG - SPACE["Metal4"] + 1, TRACK_PITCH):
                if free(y, span):
                    return x, y, span
        raise ValueError("clk finds no place in the gap to come down from cmp")

    x, links[clk], span = descent()
    columns[clk].insert(0, Column(clk, x, [], True))  # the first column takes the port
    line(clk, links[clk], span, columns[clk])

    # PORTS AT THE BOTTOM EDGE
    for net in FREF2M_PORTS:
        if net not in columns:
            raise ValueError(f"fref2m port {net} reaches no column")
        first = columns[net][0]
        first.ys.append(0)
        plan.label(net, "Metal4", (first.x - WIRE, 0, first.x + WIRE, LABEL_HEIGHT))

    # COLUMNS
    for net, found in columns.items():
        for c in found:
            low, high = stretch(min(c.ys) - (0 if min(c.ys) == 0 else VIA_LONG), max(c.ys) + VIA_LONG, False)
            plan.wire("Metal4", net, c.x - WIRE, low, c.x + WIRE, high)

    plan.instances = [ptat, comparator, core]
    plan.columns = [c for found in columns.values() for c in found]
    plan.links = links
    plan.extents += [instance.bbox for instance in plan.instances]
    check_spacing(plan)
    plan.move(-plan.bbox[0], -plan.bbox[1])
    return plan


def check_spacing(plan):
    """Wires of the level above on one layer keep their spacing unless they are of one net."""
    by_layer = {}
    for layer, box, net in plan.wires:
        by_layer.setdefault(layer, []).append((box, net))
    for layer, found in by_layer.items():
        space = SPACE[layer]
        for index, (a, net_a) in enumerate(found):
            for b, net_b in found[index + 1:]:
                if net_a != net_b and a[0] < b[2] + space and b[0] < a[2] + space and a[1] < b[3] + space and b[1] < a[3] + space:
                    raise ValueError(f"{layer} of {net_a} {a} and of {net_b} {b} are closer than {space} nm")
    for box, net in by_layer.get("Metal5", []):
        if not clear_of(box, plan.keepout, SPACE["Metal5"]):
            raise ValueError(f"Metal5 of {net} {box} comes closer than {SPACE['Metal5']} nm to a cell's own Metal5")


def fref2m_area_um2(design):
    """Bounding-box area of the drawn fref2m block, in um2."""
    return fref2m_plan(design).area_um2
