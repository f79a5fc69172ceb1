# ==============================================================================
# render.py   picture of the drawn amplifier core
# ==============================================================================

import sys

import klayout.db as db
import klayout.lay as lay

source = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ota_core.gds"
target = sys.argv[2] if len(sys.argv) > 2 else "doc/ota_core_layout.png"

# Layers shown, with their colours
SHOWN = [
    ((64, 20), 0xc8e6c8, "nwell"),
    ((65, 20), 0x30a030, "diff"),
    ((65, 44), 0x806020, "tap"),
    ((66, 20), 0xd03030, "poly"),
    ((67, 20), 0xa080e0, "li1"),
    ((68, 20), 0x4060ff, "met1"),
    ((69, 20), 0xe0a000, "met2"),
    ((70, 20), 0x00a0a0, "met3"),
    ((89, 44), 0x606060, "capm"),
    ((71, 20), 0xa000a0, "met4"),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(source, True)
view.clear_layers()
for (layer, datatype), colour, name in SHOWN:
    node = lay.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.name = name
    node.fill_color = 0xff000000 | colour
    node.frame_color = 0xff000000 | colour
    node.dither_pattern = 1 if (layer, datatype) in ((64, 20), (89, 44)) else 5
    view.insert_layer(view.end_layers(), node)
view.max_hier()
view.zoom_fit()
view.save_image_with_options(target, 1000, 760, 0, 0, 0, db.DBox(), False)
