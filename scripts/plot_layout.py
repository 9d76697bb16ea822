"""Render a drawn cell from its GDS into a small PNG with the kit's layer colours."""
import os
import sys

import klayout.lay as lay

WIDTH = 1200
HEIGHT = 800
HIDDEN = ("areaid", "pwell", "hvtp", "npc", "nsdm", "psdm")  # marker layers that hide the devices


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    for layer in view.each_layer():
        if layer.source_name.lower().startswith(HIDDEN) or layer.name.lower().startswith(HIDDEN):
            layer.visible = False
    view.zoom_fit()
    view.save_image(png, WIDTH, HEIGHT)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py CELL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
