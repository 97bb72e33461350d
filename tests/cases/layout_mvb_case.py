import pya

# A gate of Activ and GatPoly whose far edge lies reach_um from a ptap (Activ and pSD) to its right, a PMOS gate in
# an NWell with or without its ntap (well), and the nine port labels on Metal1, one of them (unpinned) without its
# pin shape.
layout = pya.Layout()
top = layout.create_cell("mvb")
um = int(1 / layout.dbu)
reach = int(round(float(reach_um) * um))  # noqa: F821 (-rd reach_um)
activ, poly, psd, metal, nwell = (layout.layer(n, 0) for n in (1, 5, 14, 8, 31))
pin, text = layout.layer(8, 2), layout.layer(8, 25)

top.shapes(activ).insert(pya.Box(0, 0, 1 * um, 1 * um))
top.shapes(poly).insert(pya.Box(400, -180, 600, 1180))
top.shapes(activ).insert(pya.Box(400 + reach, 0, 1400 + reach, 1 * um))
top.shapes(psd).insert(pya.Box(400 + reach - 30, -30, 1400 + reach + 30, 1030))

top.shapes(nwell).insert(pya.Box(0, -6 * um, 4 * um, -2 * um))
top.shapes(activ).insert(pya.Box(500, -5 * um, 1500, -4 * um))
top.shapes(psd).insert(pya.Box(320, -5300, 1680, -3700))
top.shapes(poly).insert(pya.Box(900, -5180, 1100, -3820))
if well == "tied":  # noqa: F821 (-rd well)
    top.shapes(activ).insert(pya.Box(2500, -5 * um, 3500, -4 * um))

for n, port in enumerate(("vdd", "vss", "nbias", "vcas", "lbias", "ctrim0", "ctrim1", "d1", "d2")):
    box = pya.Box(n * 2 * um, 3 * um, n * 2 * um + um, 4 * um)
    top.shapes(metal).insert(box)
    if port != unpinned:  # noqa: F821 (-rd unpinned)
        top.shapes(pin).insert(box)
    top.shapes(text).insert(pya.Text(port, pya.Trans(box.center().x, box.center().y)))
layout.write(out)  # noqa: F821 (-rd out)
