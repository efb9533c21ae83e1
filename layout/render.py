# Layout picture of the drawn core

import os
import sys

import klayout.lay as lay


def main():
    gds, png = sys.argv[1], sys.argv[2]
    layers = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech",
                          "sky130A.lyp")

    # load the layout with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    # hide the well and implant layers, which cover the devices
    for node in view.each_layer():
        source = node.source
        if any(source.startswith(f"{layer}/") for layer in ("64", "93", "94", "95", "96", "81")):
            node.visible = False

    print(f"writing {png}")
    view.save_image_with_options(png, 900, 1200, 0, 0, 0, None, True)


if __name__ == "__main__":
    main()
