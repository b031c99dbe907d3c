# Draws the committed doc/fine_line_layout.png from the fine line GDS

import os
import sys

import klayout.lay as lay



def main():
    source, target = sys.argv[1], sys.argv[2]
    if "PDK_ROOT" not in os.environ:
        sys.exit("png: PDK_ROOT is not set")
    layer_properties = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

    # load the layout with the PDK's layer colours
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.load_layer_props(layer_properties)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    # keep the image small enough to commit
    box = view.active_cellview().cell.dbbox()
    width = 1200
    view.save_image(target, width, round(width * box.height() / box.width()) + 20)
    print(f"png: wrote {target} ({os.path.getsize(target) // 1024} kB)")


if __name__ == "__main__":
    main()
