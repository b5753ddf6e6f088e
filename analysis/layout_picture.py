import argparse
import os
import sys

import klayout.lay as lay

# layers shown, by GDS number and datatype: wells, diffusion, poly, the resistor implant, li and metals
SHOWN = {(64, 20), (65, 20), (66, 20), (95, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44)}


def main(arguments=None):
    parser = argparse.ArgumentParser(description="PNG picture of a drawn cell")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args(arguments)
    if not os.path.isfile(options.gds):
        print(f"error: no layout at {options.gds}", file=sys.stderr)
        return 1
    view = lay.LayoutView()
    view.load_layout(options.gds, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    layout = view.active_cellview().layout()
    for node in view.each_layer():
        info = layout.get_info(node.layer_index()) if node.layer_index() >= 0 else None
        node.visible = info is not None and (info.layer, info.datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.box()
    height = int(options.width * box.height() / box.width())
    view.save_image(options.png, options.width, height)
    print(f"wrote {options.png}, {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
