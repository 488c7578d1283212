"""Generates doc/plots/osc_core_layout.png: the drawn oscillator core (build/layout/osc_core.gds,
made by `make layout`) as a small picture, metal3 to metal5 and the MIM plates over the devices.

    $PYTHON_EXE doc/plots/layout.py [GDS] [PNG] [CAPTION]
"""
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/osc_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/osc_core_layout.png"
caption = sys.argv[3] if len(sys.argv) > 3 else ""

# sky130 GDS layers, bottom up, with the colours of the picture
LAYERS = [((64, 20), "#c8f0c8", "nwell"), ((65, 20), "#40a040", "diff"), ((66, 20), "#d04040", "poly"),
          ((67, 20), "#9060c0", "li1"), ((68, 20), "#4060ff", "met1"), ((69, 20), "#e0a000", "met2"),
          ((70, 20), "#00b0b0", "met3"), ((89, 44), "#a0a0a0", "capm"), ((71, 20), "#c040c0", "met4"),
          ((72, 20), "#e06020", "met5")]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
cellview = view.load_layout(gds)
view.max_hier()
for (layer, datatype), colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = int(colour[1:], 16)
    props.frame_color = int(colour[1:], 16)
    props.dither_pattern = 1
    props.name = name
    view.insert_layer(view.end_layers(), props)
view.zoom_fit()
view.save_image(png, 900, 900)
print(f"{png}: {gds}{'; ' + caption if caption else ''}")
