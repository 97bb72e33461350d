import json
import os

import pya

PORTS = ("vdd", "vss", "nbias", "vcas", "lbias", "ctrim0", "ctrim1", "d1", "d2")
METALS = (8, 10, 30, 50, 67, 126, 134)  # Metal1 to Metal5, TopMetal1 and TopMetal2
ACTIV, GATPOLY, PSD, NWELL, MIM = (1, 0), (5, 0), (14, 0), (31, 0), (36, 0)
REACH_UM = 20.0  # LU.a and LU.b


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))


def top_shapes(layout, cell, layer, kind):
    index = layout.find_layer(*layer)
    return [] if index is None else list(cell.shapes(index).each(kind))


def facts(path):
    if not os.path.isfile(path):
        raise RuntimeError(f"no GDS at {path}")
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path} has {len(tops)} top cells")
    top = tops[0]

    # PORT LABELS
    labels = {}
    for number in METALS:
        for purpose in (0, 2, 25):
            for shape in top_shapes(layout, top, (number, purpose), pya.Shapes.STexts):
                point = shape.text.trans.disp
                on_pin = any(box.polygon.inside(point) for box in top_shapes(layout, top, (number, 2), pya.Shapes.SPolygons | pya.Shapes.SBoxes))
                on_metal = any(box.polygon.inside(point) for box in top_shapes(layout, top, (number, 0), pya.Shapes.SPolygons | pya.Shapes.SBoxes))
                found = labels.setdefault(shape.text.string, {"layers": [], "on_pin_and_metal": False})
                found["layers"].append(f"{number}/{purpose}")
                found["on_pin_and_metal"] |= on_pin and on_metal

    # NMOS GATES AND PTAPS
    nwell = region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    gates = (activ & region(layout, top, GATPOLY)) - nwell
    ptap = (activ & region(layout, top, PSD)) - nwell
    reach = ptap.sized(int(round(REACH_UM / layout.dbu)))
    far = gates.merged().not_inside(reach) if not ptap.is_empty() else gates.merged()

    # PMOS GATES AND THEIR WELLS
    psd = region(layout, top, PSD)
    pgates = activ & region(layout, top, GATPOLY) & psd
    ntap = (activ & nwell) - psd
    wells = nwell.merged()
    untied = wells.not_interacting(ntap)
    ntap_reach = ntap.sized(int(round(REACH_UM / layout.dbu)))
    far_p = pgates.merged().not_inside(ntap_reach) if not ntap.is_empty() else pgates.merged()

    box = top.bbox()
    return {
        "cell": top.name,
        "bbox_um": [box.left * layout.dbu, box.bottom * layout.dbu, box.right * layout.dbu, box.top * layout.dbu],
        "area_um2": box.width() * layout.dbu * box.height() * layout.dbu,
        "labels": labels,
        "unlabelled_ports": [port for port in PORTS if not labels.get(port, {}).get("on_pin_and_metal")],
        "nmos_gates": gates.merged().count(),
        "ptaps": ptap.merged().count(),
        "gates_beyond_reach": [[p.bbox().center().x * layout.dbu, p.bbox().center().y * layout.dbu] for p in far.each()],
        "pmos_gates": pgates.merged().count(),
        "pmos_outside_wells": pgates.merged().not_inside(wells).count(),
        "pmos_beyond_reach": [[p.bbox().center().x * layout.dbu, p.bbox().center().y * layout.dbu] for p in far_p.each()],
        "untied_wells": [[p.bbox().center().x * layout.dbu, p.bbox().center().y * layout.dbu] for p in untied.each()],
        "mims": region(layout, top, MIM).merged().count(),
    }


print(json.dumps(facts(gds)))  # noqa: F821 (gds is given by -rd)
