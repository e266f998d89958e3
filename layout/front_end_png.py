# ---------------------------------------------------------------------------
# front_end_png.py    generates the layout picture doc/front_end_layout.png
# ---------------------------------------------------------------------------
# Runs under the Python that carries the klayout module ($PYTHON_EXE).
import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------------------
# Layers drawn, bottom to top: (layer, datatype, colour)
# ---------------------------------------------------------------------------
SHOWN = [
    (64, 20, 0x9fb8d8), (65, 20, 0x3aa040), (65, 44, 0x6a8f3a), (66, 20, 0xd03030),
    (67, 20, 0xb070d0), (68, 20, 0x3060e0), (69, 20, 0xe0a020), (70, 20, 0x20a0a0),
    (89, 44, 0x805020), (71, 20, 0x808080),
]

source, target = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.clear_layers()
for number, datatype, colour in SHOWN:
    layer = lay.LayerProperties()
    layer.source = f"{number}/{datatype}@1"
    layer.fill_color = layer.frame_color = colour
    layer.dither_pattern = 5 if number in (70, 71, 89) else 0
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
view.save_image(target, 1000, 640)
