#!/usr/bin/env python3
# ============================================================================
# gain_stage_layout.py : picture of stage 1's layout from its GDS
# ============================================================================
"""Writes doc/plots/gain_stage_layout.png from build/layout/gain_stage.gds
(`make layout` first). Run from the project root with the klayout module:
$PYTHON_EXE doc/plots/gain_stage_layout.py [GDS] [PNG]"""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/gain_stage.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/gain_stage_layout.png"

# layer, colour, fill pattern: diffusion and poly under the three metals
LAYERS = [((1, 0), 0x00C000, 0), ((14, 0), 0xC0A000, 0), ((128, 0), 0x804000, 1),
          ((5, 0), 0xD00000, 1), ((8, 0), 0x0040FF, 2), ((10, 0), 0xA000C0, 3),
          ((30, 0), 0x008080, 5), ((19, 0), 0x000000, 0), ((29, 0), 0x000000, 0)]

view = lay.LayoutView()
view.load_layout(GDS, True)
view.max_hier()
view.clear_layers()
for (number, datatype), colour, pattern in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{number}/{datatype}@1"
    props.fill_color = props.frame_color = colour
    props.dither_pattern = pattern
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
for number in (8, 10, 30):                          # port labels on the metals
    text = lay.LayerPropertiesNode()
    text.source = f"{number}/25@1"
    text.frame_color = text.fill_color = 0x000000
    view.insert_layer(view.end_layers(), text)
view.set_config("background-color", "#ffffff")
view.set_config("text-font", "0")
view.set_config("default-text-size", "2")
view.set_config("apply-text-trans", "true")
view.set_config("text-visible", "true")
view.set_config("grid-visible", "false")
view.zoom_fit()
view.save_image(PNG, 480, 900)
print(f"wrote {PNG}")
