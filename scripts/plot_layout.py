# Layout plots

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(
    os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# This script generates the layout PNGs in doc/, so rerun it (make layout-plot) rather than edit them.
DEFAULT_PLOTS = [
    ("build/layout/ota.gds", "doc/ota_layout.png"),
    ("build/layout/trim_dac.gds", "doc/trim_dac_layout.png"),
    ("build/layout/pass_device.gds", "doc/pass_device_layout.png"),
    ("build/layout/buffer.gds", "doc/buffer_layout.png"),
    ("build/layout/divider.gds", "doc/divider_layout.png"),
    ("build/layout/compensation.gds", "doc/compensation_layout.png"),
]

# Show only these layers, so that implants and markers do not hide the devices.
SHOWN_LAYERS = {
    (1, 0),    # Activ
    (5, 0),    # GatPoly
    (6, 0),    # Cont
    (8, 0),    # Metal1
    (10, 0),   # Metal2
    (30, 0),   # Metal3
    (31, 0),   # NWell
    (36, 0),   # MIM
    (128, 0),  # PolyRes, the resistor bodies
    (126, 0),  # TopMetal1
}


def plot(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    layout = view.cellview(index).layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN_LAYERS
    view.max_hier()
    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    height = max(1, round(width * box.height() / box.width()))
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)
    print(f"plot_layout: {gds} -> {png} ({width} x {height} px)")


def main(arguments):
    pairs = list(zip(arguments[0::2], arguments[1::2])) or DEFAULT_PLOTS
    for gds, png in pairs:
        plot(gds, png)


if __name__ == "__main__":
    main(sys.argv[1:])
