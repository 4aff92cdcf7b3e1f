import os
import sys

import klayout.db as db
import klayout.lay as lay

# The committed doc/plots/sampler_pair_layout.png is made by this script: make layout-plot.

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")

# drawing layers shown; implants, markers, cuts and labels are hidden so the wiring stays readable
SHOWN = {
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (71, 20),  # met4
}


def main(gds, png, width=900):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(0).layout()
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
