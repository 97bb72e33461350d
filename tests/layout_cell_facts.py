import json
import os

import pya

METALS = (8, 10, 30, 50, 67, 126, 134)  # Metal1 to Metal5, TopMetal1 and TopMetal2
ACTIV, GATPOLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)
REACH_UM = 20.0  # LU.a and LU.b


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))


def top_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return pya.Region() if index is None else pya.Region(cell.shapes(index))


def centres(region, dbu):
    return [[p.bbox().center().x * dbu, p.bbox().center().y * dbu] for p in region.each()]


def facts(path, ports):
    if not os.path.isfile(path):
        raise RuntimeError(f"no GDS at {path}")
    layout = pya.Layout()
    layout.read(path)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuntimeError(f"{path} has {len(tops)} top cells")
    top = tops[0]
    dbu = layout.dbu

    # PORT LABELS OF THE TOP CELL
    labels, labelled = [], set()
    for number in METALS:
        pin, metal = top_region(layout, top, (number, 2)), top_region(layout, top, (number, 0))
        index = layout.find_layer(number, 25)
        for shape in ([] if index is None else top.shapes(index).each(pya.Shapes.STexts)):
            name, point = shape.text.string, shape.text.trans.disp
            labels.append(name)
            probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not (probe & pin).is_empty() and not (probe & metal).is_empty():
                labelled.add(name)

    # TIES
    nwell = region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    psd = region(layout, top, PSD)
    reach = int(round(REACH_UM / dbu))
    ngates = ((activ & region(layout, top, GATPOLY)) - nwell).merged()
    ptap = (activ & psd) - nwell
    far_n = ngates.not_inside(ptap.sized(reach)) if not ptap.is_empty() else ngates
    pgates = (activ & region(layout, top, GATPOLY) & psd & nwell).merged()
    ntap = (activ & nwell) - psd
    far_p = pgates.not_inside(ntap.sized(reach)) if not ntap.is_empty() else pgates

    box = top.bbox()
    return {
        "cell": top.name,
        "children": sorted(layout.cell(index).name for index in top.each_child_cell()),
        "bbox_um": [box.left * dbu, box.bottom * dbu, box.right * dbu, box.top * dbu],
        "area_um2": box.width() * dbu * box.height() * dbu,
        "labels": sorted(labels),
        "unlabelled_ports": [port for port in ports if port not in labelled],
        "nmos_gates": ngates.count(),
        "ptaps": ptap.merged().count(),
        "nmos_beyond_reach": centres(far_n, dbu),
        "pmos_gates": pgates.count(),
        "ntaps": ntap.merged().count(),
        "pmos_beyond_reach": centres(far_p, dbu),
    }


print(json.dumps(facts(gds, ports.split())))  # noqa: F821 (gds and ports are given by -rd)
