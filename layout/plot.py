# ----------------------------------------------------------------------------
# plot.py: PNG of the drawn OTA core from its GDS
# ----------------------------------------------------------------------------
#
# $PYTHON_EXE layout/plot.py IN.gds OUT.png
#
# KLayout's own renderer with the kit's layer colours. Implant, marker and
# via layers are hidden, and the MIM stack is drawn in outline, so that the
# devices under it stay legible.

import os
import sys

import klayout.db as db
import klayout.lay as lay

SHOWN = {(1, 0), (5, 0), (31, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0), (36, 0), (126, 0), (128, 0)}
OUTLINED = {(67, 0), (36, 0), (126, 0)}     # the MIM stack over the devices
HOLLOW = 1
HEIGHT = 1400


def main(source, target):
    if not os.path.exists(source):
        sys.exit(f"plot.py: no {source}")
    view = lay.LayoutView()
    view.load_layout(source)
    layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(layers)
    for props in view.each_layer():
        layer = (props.source_layer, props.source_datatype)
        props.visible = layer in SHOWN
        if layer in OUTLINED:
            props.dither_pattern = HOLLOW
            props.width = 2
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    width = max(200, int(HEIGHT * box.width() / box.height() * 1.1))
    view.save_image(target, width, HEIGHT)
    print(f"plot.py: {target}, {os.path.getsize(target)} bytes")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py IN.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
