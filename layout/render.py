# Layout picture of the drawn core

import sys

import klayout.lay as lay

# colours of the layers shown, GDS layer and datatype
COLOURS = {
    (64, 20): 0xd8e8d0,  # nwell
    (65, 20): 0x40a040,  # diffusion
    (66, 20): 0xd03030,  # poly
    (67, 20): 0x7070d0,  # local interconnect
    (68, 20): 0x2060ff,  # metal1
    (69, 20): 0xd040d0,  # metal2
    (70, 20): 0xe0a020,  # metal3
}


def main():
    gds, png = sys.argv[1], sys.argv[2]

    # load the layout and show the main layers only
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.clear_layers()
    layout = view.active_cellview().layout()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        colour = COLOURS.get((info.layer, info.datatype))
        if colour is None:
            continue
        node = lay.LayerProperties()
        node.source = f"{info.layer}/{info.datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 0 if info.layer == 64 else 5
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # write the whole cell with a small margin
    cell = view.active_cellview().cell
    box = cell.dbbox().enlarged(0.3, 0.3)
    width = 320
    height = int(width * box.height() / box.width())
    print(f"writing {png}, {width} x {height} pixels")
    view.save_image_with_options(png, width, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    main()
