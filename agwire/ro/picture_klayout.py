# Run by agwire.ro.picture in `klayout -zz -r`: a picture of the routed ring
# for reports/ro_layout.md (display only: the GDS on disk is not touched).
# Left out of the view so that the ring and its nets can be seen: filler, tap
# and decap cells, and the power grid (met1 follow-pin rails, met4/met5 straps
# and the via stacks where they cross).
import json
import os
import re
import pya

layout = pya.Layout()
layout.read(os.environ["GDS"])
top = layout.top_cell()
dbu = layout.dbu
# Physical-only cells, and the grid's via arrays (named for their size).
skip = re.compile(r"__(fill|tap|decap)|^VIA_via\d_\d_1600_")
for inst in list(top.each_inst()):
    if skip.search(inst.cell.name):
        inst.delete()


def shapes(ln, dt):
    return top.shapes(layout.find_layer(ln, dt))


rails = [s.bbox() for s in shapes(68, 20).each()
         if round(s.bbox().height() * dbu, 3) == 0.48 and s.bbox().width() * dbu > 50]
straps = [s.bbox() for s in shapes(71, 20).each()] + [s.bbox() for s in shapes(72, 20).each()]
for ln, dt in ((71, 20), (72, 20), (72, 16)):     # met4, met5: the grid only
    shapes(ln, dt).clear()
crossings = [r & s for r in rails for s in straps if r.overlaps(s)]
for ln, dt in ((68, 20), (69, 20), (70, 20)):    # rails, and via pads on them
    for s in list(shapes(ln, dt).each()):
        b = s.bbox()
        if b in rails or any(c.contains(b.p1) and c.contains(b.p2) for c in crossings):
            s.delete()
label = layout.layer(255, 0)
for text, x, y in json.loads(os.environ["LABELS"]):       # [name, x um, y um]
    t = pya.Text(text, pya.Trans(int(x / dbu), int(y / dbu)))
    t.size = int(8 / dbu)
    top.shapes(label).insert(t)
view = pya.LayoutView()
view.show_layout(layout, False)
view.load_layer_props(os.environ["LYP"])
node = pya.LayerPropertiesNode()
node.source = "255/0@1"
node.frame_color = node.fill_color = 0x000000
view.insert_layer(view.end_layers(), node)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("apply-text-trans", "true")
view.set_config("text-font", "0")
view.zoom_fit()
view.save_image_with_options(os.environ["PNG"], 1000, 1000, 0, 2, 0, view.box(), False)
