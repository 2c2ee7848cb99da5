import os
import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/lna_core.gds"
out = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/lna_core_layout.png"
width = 800
hidden = {(63, 0), (51, 0), (52, 0), (40, 0)}  # PCell texts and heat and substrate markers

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp"))
view.max_hier()

layers = view.begin_layers()
while not layers.at_end():
    properties = layers.current()
    if (properties.source_layer, properties.source_datatype) in hidden:
        properties.visible = False
        view.set_layer_properties(layers, properties)
    layers.next()

box = view.cellview(0).cell.dbbox().enlarged(4.0, 2.0)
view.zoom_box(box)
view.save_image(out, width, round(width * box.height() / box.width()))
