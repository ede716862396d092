#=====================================================================
# plot.py  PNG of the drawn core for the documentation
#=====================================================================
# klayout -zz -r layout/plot.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

import os

import klayout.db as db
import klayout.lay as lay

GDS = globals().get("gds") or "build/layout/core.gds"
PNG = globals().get("png") or "doc/core_layout.png"
# drawn layers, bottom up: (layer, datatype), fill colour, dither pattern (0 solid, 5 sparse hatch)
SHOWN = [((31, 0), 0xe8e0b0, 0), ((1, 0), 0x60c060, 0), ((14, 0), 0xd08030, 5), ((5, 0), 0xd02020, 0),
         ((33, 0), 0x202020, 0), ((8, 0), 0x4060e0, 5), ((10, 0), 0xa040c0, 5), ((30, 0), 0x20a0a0, 5),
         ((50, 0), 0x808080, 5), ((6, 0), 0x000000, 0), ((19, 0), 0x000000, 0), ((29, 0), 0x000000, 0)]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, False)
view.clear_layers()
for (layer, datatype), colour, pattern in SHOWN:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = colour
    node.dither_pattern = pattern
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(PNG, 800, 860, 1, 2, 0, db.DBox(), False)
print(f"{PNG}: {os.path.getsize(PNG) // 1024} kB")
