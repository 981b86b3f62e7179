"""Render a GDS to a PNG with KLayout, without a display."""

import argparse

import klayout.lay as lay

# GDS layer, datatype, colour and KLayout stipple (1 is hollow)
LAYERS = [
    (69, 20, 0x2e86de, 5, "metal2"),
    (70, 20, 0x27ae60, 1, "metal3"),
    (89, 44, 0xe74c3c, 3, "capm"),
    (71, 20, 0x8e44ad, 1, "metal4"),
    (72, 20, 0xf39c12, 2, "metal5"),
    (68, 20, 0x1abc9c, 1, "metal1"),
    (67, 20, 0xbdc3c7, 1, "li1"),
    (66, 20, 0xc0392b, 7, "poly"),
    (65, 20, 0x6ab04c, 9, "diff"),
    (65, 44, 0x95a5a6, 9, "tap"),
    (64, 20, 0xf6e58d, 1, "nwell"),
]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()

    for layer, datatype, colour, stipple, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        view.insert_layer(view.end_layers(), props)

    box = view.active_cellview().cell.dbbox()
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
