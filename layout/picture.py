# sensor_core layout picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
gds = os.path.join(ROOT, "build", "layout", "sensor_core.gds")
output = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "sensor_core_layout.png")

# draw the wells, diffusion, poly and the first four metals
view = lay.LayoutView()
view.load_layout(gds, True)
view.max_hier()
colors = {(64, 18): 0x8080ff, (64, 20): 0xc0c0ff, (65, 20): 0x00a000, (65, 44): 0x806000,
          (66, 20): 0xff0000, (68, 20): 0x0000ff, (69, 20): 0xff00ff, (70, 20): 0x00c0c0, (71, 20): 0xc08000}
view.clear_layers()
for (layer, datatype), color in colors.items():
    properties = lay.LayerPropertiesNode()
    properties.source = "%d/%d@1" % (layer, datatype)
    properties.fill_color = color
    properties.frame_color = color
    properties.dither_pattern = 2
    view.insert_layer(view.end_layers(), properties)
view.zoom_fit()
view.save_image(output, 1600, 200)
print("picture: wrote %s" % output)
