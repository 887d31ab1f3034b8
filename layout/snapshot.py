# Run as: klayout -zz -r layout/snapshot.py -rd out=doc/comparator_layout.png
import os

import pya

BUILD = "build/layout"
CELLS = ["preamp", "latch"]
GAP = 6.0                                  # um between the two cells
LAYERS = {"nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via", "met2",
          "via2", "met3"}

layout = pya.Layout()
for cell in CELLS:
    layout.read(os.path.join(BUILD, cell + ".gds"))
top = layout.create_cell("comparator_view")
x = 0.0
for cell in CELLS:
    child = layout.cell(cell)
    box = child.dbbox()
    top.insert(pya.DCellInstArray(child.cell_index(), pya.DTrans(x - box.left, -box.bottom)))
    x += box.width() + GAP
view_file = os.path.join(BUILD, "comparator_view.gds")
layout.write(view_file)

view = pya.LayoutView()
view.load_layout(view_file, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    name = properties.name.split()[0] if properties.name else ""
    properties.visible = name.split(".")[0] in LAYERS and "." not in name.replace(".drawing", "")
    view.set_layer_properties(layer, properties)
    layer.next()
view.set_config("background-color", "#ffffff")
view.max_hier()
view.zoom_fit()
view.save_image(out, 1000, 800)
