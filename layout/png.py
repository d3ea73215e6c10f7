# ============================================================================
# png.py  picture of the drawn ccii for the documents
# ============================================================================
# Run from the project root after make layout:
#   klayout -zz -r layout/png.py
# Writes doc/ccii_layout.png (generated, committed with this script).

import os
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/gds/ccii.gds"
PNG = "doc/ccii_layout.png"

# ----------------------------------------------------------------------------
# layers drawn, bottom up: (layer, datatype, colour)
# ----------------------------------------------------------------------------
LAYERS = [
    ((31, 0),  0xc8e6c9),      # NWell
    ((1, 0),   0x66bb6a),      # Activ
    ((14, 0),  0xffcc80),      # pSD
    ((5, 0),   0xe53935),      # GatPoly
    ((8, 0),   0x1e88e5),      # Metal1
    ((10, 0),  0x8e24aa),      # Metal2
    ((30, 0),  0x00897b),      # Metal3
    ((36, 0),  0x6d4c41),      # MIM
]


def main():
    if not os.path.isfile(GDS):
        sys.stderr.write("png.py: no %s, run make layout first\n" % GDS)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(GDS, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour in LAYERS:
        if layout.find_layer(layer, datatype) is None:
            continue
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (layer, datatype, index + 1)
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(PNG, 480, 760)
    print("png.py: wrote %s" % PNG)
    return 0


code = main()
sys.stdout.flush()
os._exit(code)
