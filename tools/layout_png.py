"""Picture of a drawn cell for the documents: python3 tools/layout_png.py GDS PNG."""
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()

# Metal1 to TopMetal1 and the MIM, above the devices
shown = {(1, 0): 0x80ff80, (5, 0): 0xff4040, (31, 0): 0xc0c0c0, (8, 0): 0x4060ff, (10, 0): 0xa040ff,
         (30, 0): 0x40c0c0, (50, 0): 0xffa020, (67, 0): 0xd0d040, (36, 0): 0xff60c0, (126, 0): 0x808080}
for layer in view.each_layer():
    key = (layer.source_layer, layer.source_datatype)
    layer.visible = key in shown
    if key in shown:
        layer.fill_color = layer.frame_color = shown[key]
        layer.dither_pattern = 5
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1400, 1000)
