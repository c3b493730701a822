"""Draw the built core's GDS into a small PNG with the kit's layer colours.

Usage: $PYTHON_EXE layout/picture.py build/layout/nahla_core.gds doc/layout.png
Needs KLayout's Python module; the layer properties are the kit's sky130A.lyp.
"""
import os
import sys

import klayout.lay as lay

SHOWN = {"nwell", "diff", "tap", "poly", "met1", "met2", "met3", "capm", "met4", "capm2", "met5"}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(lyp)

    # drawing layers only, so markers and labels do not hide the devices
    for layer in view.each_layer():
        purpose = layer.name.split()[0] if layer.name else ""
        layer.visible = purpose in {name + ".drawing" for name in SHOWN}
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.resize(width, height)
    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
