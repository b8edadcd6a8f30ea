import os
import sys

import klayout.db as db
import klayout.lay as lay

# layers shown, bottom to top; wells and implants would hide the devices
SHOWN = ["64/20", "65/20", "65/44", "66/20", "66/13", "67/20", "68/20", "69/20", "70/20", "89/44", "71/20"]


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: picture.py LAYOUT PNG")
    source, target = sys.argv[1:]
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(source, True)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    for layer in view.each_layer():
        layer.visible = f"{layer.source_layer}/{layer.source_datatype}" in SHOWN
    view.max_hier()
    view.zoom_fit()
    view.save_image(target, 900, 640)


if __name__ == "__main__":
    main()
