#!/usr/bin/env python3
# ============================================================================
# seq_layout.py : picture of the routed sequencer from its GDS
# ============================================================================
"""Writes doc/plots/seq_layout.png from the flow's 6_final.gds (`make flow`
first), in the platform's layer colours. Run from the project root with the
klayout module: $PYTHON_EXE doc/plots/seq_layout.py [GDS] [PNG]"""

import os
import sys

import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/ihp-sg13g2/begal_seq/base/6_final.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/plots/seq_layout.png"
LYP = os.path.join(os.environ["FLOW_HOME"], "platforms", "ihp-sg13g2", "sg13g2.lyp")

view = lay.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(PNG, 640, 640)
print(f"wrote {PNG}")
