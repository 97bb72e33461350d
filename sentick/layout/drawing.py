import json
import os

import pya

from sentick.layout.floorplan import PIN, TEXT, finger_shape

LIBRARY = "SG13_dev"


def argument(name, values):
    value = values.get(name)
    if not value:
        raise RuntimeError(f"give -rd {name}=...")
    return value


def pcell(layout, name, params, cache):
    key = (name, tuple(sorted(params.items())))
    if key not in cache:
        cell = layout.create_cell(name, LIBRARY, params)
        if cell is None:
            raise RuntimeError(f"{LIBRARY} has no PCell {name}: KLAYOUT_PATH must name the kit's libs.tech/klayout in this process")
        cache[key] = cell
    return cache[key]


def check_footprint(layout, cell, params, layers):
    """The plan models the MOS PCell's geometry; stop where the kit draws it otherwise."""
    w = round(float(params["w"][:-1]) * 1000)
    l = round(float(params["l"][:-1]) * 1000)
    width, height, _, gate = finger_shape(w, l)
    activ = pya.Region(cell.begin_shapes_rec(layout.layer(*layers["Activ"]))).bbox()
    poly = pya.Region(cell.begin_shapes_rec(layout.layer(*layers["GatPoly"]))).bbox()
    if (activ.left, activ.bottom, activ.right, activ.top) != (0, 0, width, height) or (poly.left, poly.right) != gate:
        raise RuntimeError(f"{cell.name} {params}: Activ {activ} and GatPoly {poly} differ from the plan's model")


def draw(layout, name, plan, layers, cache):
    """One cell of the plan in layout, with the cells of its instances drawn first. Returns the cell."""
    top = layout.create_cell(name)
    for placed in plan.placed:
        cell = pcell(layout, placed.cell, placed.params, cache)
        if placed.cell in ("nmos", "pmos"):
            check_footprint(layout, cell, placed.params, layers)
        top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(getattr(placed, "turn", 0), False, placed.x, placed.y)))
    for instance in getattr(plan, "instances", []):
        cell = draw(layout, instance.cell, instance.plan, layers, cache)
        # A mirrored instance is turned over about its own y axis: a half turn after the flip about x.
        trans = pya.Trans(2, True, instance.x, instance.y) if instance.mirror else pya.Trans(instance.x, instance.y)
        top.insert(pya.CellInstArray(cell.cell_index(), trans))

    for layer_name, boxes in plan.shapes.items():
        layer = layout.layer(*layers[layer_name])
        for box in boxes:
            top.shapes(layer).insert(pya.Box(*box))
    for net, metal, box in plan.labels:
        number = layers[metal][0]
        top.shapes(layout.layer(number, PIN)).insert(pya.Box(*box))
        top.shapes(layout.layer(number, TEXT)).insert(pya.Text(net, pya.Trans((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)))

    drawn = top.bbox()
    if (drawn.left, drawn.bottom, drawn.right, drawn.top) != plan.bbox:
        raise RuntimeError(f"{name}: the drawn bounding box {drawn} differs from the plan's {plan.bbox}")
    return top


def build(name, make_plan, layers, design_path, out_path):
    """Draw the plan of one cell from the design record and write it to out_path."""
    with open(design_path) as handle:
        plan = make_plan(json.load(handle))

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    drawn = draw(layout, name, plan, layers, {}).bbox()
    os.makedirs(os.path.dirname(os.path.abspath(out_path)), exist_ok=True)
    layout.write(out_path)
    print(f"{name}: {drawn.width() / 1000:g} x {drawn.height() / 1000:g} um, {plan.area_um2:.1f} um2, written to {out_path}")
