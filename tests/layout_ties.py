import pya

# run by tests/test_layout_ties.py: klayout -zz -rd gds=GDS -r tests/layout_ties.py
REACH = 20000

layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()


def region(layer):
    return pya.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()


activ, psd, nwell = region(1), region(14), region(31)
ndiff, pdiff = activ - psd, activ & psd
substrate_ties = pdiff - nwell
well_ties = ndiff & nwell
# every part of each diffusion, not only its nearest edge
for kind, far in (("n", (ndiff - nwell) - substrate_ties.sized(REACH)),
                  ("p", (pdiff & nwell) - well_ties.sized(REACH))):
    for polygon in far.each():
        box = polygon.bbox()
        print(f"far {kind} {box.center().x / 1000:.2f} {box.center().y / 1000:.2f} {polygon.area() / 1e6:.2f}")
print(f"checked {activ.count()} diffusions")
