# ----------------------------------------------------------------------------
# layout_png.py : picture of the selector layout for the datasheet
# ----------------------------------------------------------------------------
"""Draws build/layout/fanif_selector.gds into a PNG with the PDK's KLayout
layer colours. The PNG is generated; rerun `make layout-png` after a layout
change instead of editing it."""

import os
import sys

import klayout.lay as lay

# Layers shown, by GDS layer and datatype: wells, diffusion, poly, local
# interconnect, metal 1 to 3. Implants, markers and cuts hide the devices.
SHOWN = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20)}
WIDTH = 900
HEIGHT = 820


def main(gds, png):
    props = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout",
                         "tech", "sky130A.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.load_layer_props(props)
    layout = view.cellview(0).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
