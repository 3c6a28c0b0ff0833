# Layout picture for the documentation
#
# Generates doc/gated_ring_layout.png from build/gds/gated_ring.gds. Run it
# after `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/render_png.py

import os

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/gated_ring.gds"
PNG = "doc/gated_ring_layout.png"
PROPERTIES = os.path.join(os.environ["KLAYOUT_PATH"], "tech", "sg13g2.lyp")

# draw the layers the ring uses, with the kit's colours
print(f"render: reading {GDS}")
view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(PROPERTIES)
shown = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (31, 0), (30, 25), (50, 25)}
layer = view.begin_layers()
while not layer.at_end():
    properties = layer.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    view.set_layer_properties(layer, properties)
    layer.next()
view.max_hier()
view.zoom_fit()

# save a small picture
view.save_image_with_options(PNG, 900, 800, 0, 0, 0, db.DBox(), False)
print(f"render: wrote {PNG}, {os.path.getsize(PNG) // 1024} kB")
