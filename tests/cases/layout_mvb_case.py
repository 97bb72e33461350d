import pya

# A gate of Activ and GatPoly whose far edge lies reach_um from a ptap (Activ and pSD) to its right, and the seven
# port labels on Metal1, one of them (unpinned) without its pin shape.
layout = pya.Layout()
top = layout.create_cell("mvb")
um = int(1 / layout.dbu)
reach = int(round(float(reach_um) * um))  # noqa: F821 (-rd reach_um)
activ, poly, psd, metal = (layout.layer(n, 0) for n in (1, 5, 14, 8))
pin, text = layout.layer(8, 2), layout.layer(8, 25)

top.shapes(activ).insert(pya.Box(0, 0, 1 * um, 1 * um))
top.shapes(poly).insert(pya.Box(400, -180, 600, 1180))
top.shapes(activ).insert(pya.Box(400 + reach, 0, 1400 + reach, 1 * um))
top.shapes(psd).insert(pya.Box(400 + reach - 30, -30, 1400 + reach + 30, 1030))

for n, port in enumerate(("vdd", "vss", "nbias", "vcas", "lbias", "d1", "d2")):
    box = pya.Box(n * 2 * um, 3 * um, n * 2 * um + um, 4 * um)
    top.shapes(metal).insert(box)
    if port != unpinned:  # noqa: F821 (-rd unpinned)
        top.shapes(pin).insert(box)
    top.shapes(text).insert(pya.Text(port, pya.Trans(box.center().x, box.center().y)))
layout.write(out)  # noqa: F821 (-rd out)
