import json
import os

import pya

PORTS = ("vdd", "vss", "en", "trim0", "trim1", "trim2", "trim3", "trim4", "trim5", "nbias", "vcas", "lbias")
METALS = (8, 10, 30, 50, 67, 126, 134)  # Metal1 to Metal5, TopMetal1 and TopMetal2
ACTIV, GATPOLY, PSD, NWELL, MIM = (1, 0), (5, 0), (14, 0), (31, 0), (36, 0)
REACH_UM = 20.0  # LU.b


def region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return pya.Region() if index is None else pya.Region(cell.begin_shapes_rec(index))


def top_region(layout, cell, layer):
    index = layout.find_layer(*layer)
    return pya.Region() if index is None else pya.Region(cell.shapes(index))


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
    labelled = set()
    for number in METALS:
        pin, metal = top_region(layout, top, (number, 2)), top_region(layout, top, (number, 0))
        index = layout.find_layer(number, 25)
        for shape in ([] if index is None else top.shapes(index).each(pya.Shapes.STexts)):
            point = shape.text.trans.disp
            probe = pya.Region(pya.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
            if not (probe & pin).is_empty() and not (probe & metal).is_empty():
                labelled.add(shape.text.string)

    # NMOS GATES AND PTAPS
    nwell = region(layout, top, NWELL)
    activ = region(layout, top, ACTIV)
    gates = ((activ & region(layout, top, GATPOLY)) - nwell).merged()
    ptap = (activ & region(layout, top, PSD)) - nwell
    far = gates.not_inside(ptap.sized(int(round(REACH_UM / layout.dbu)))) if not ptap.is_empty() else gates
    box = top.bbox()
    return {
        "cell": top.name,
        "area_um2": box.width() * layout.dbu * box.height() * layout.dbu,
        "unlabelled_ports": [port for port in PORTS if port not in labelled],
        "nmos_gates": gates.count(),
        "ptaps": ptap.merged().count(),
        "mims": region(layout, top, MIM).merged().count(),
        "gates_beyond_reach": [[p.bbox().center().x * layout.dbu, p.bbox().center().y * layout.dbu] for p in far.each()],
    }


print(json.dumps(facts(gds)))  # noqa: F821 (gds is given by -rd)
