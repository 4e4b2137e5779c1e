# ----------------------------------------------------------------------------
# layout_png.py  small PNG of a built layout for the documents
# ----------------------------------------------------------------------------
"""Usage: layout_png.py GDS PNG [--width PIXELS]"""

import argparse

import klayout.lay as lay

LAYERS = {
    (64, 20): ("nwell", "#c8b6e8", 1),
    (65, 20): ("diff", "#3aa655", 2),
    (65, 44): ("tap", "#3aa655", 2),
    (66, 20): ("poly", "#d62d20", 3),
    (86, 20): ("rpm", "#f4a6a0", 3),
    (67, 20): ("li", "#8a5a2b", 4),
    (68, 20): ("met1", "#1f5fbf", 5),
    (69, 20): ("met2", "#d98a00", 6),
    (70, 20): ("met3", "#6b8e23", 7),
    (89, 44): ("capm", "#9b30ff", 8),
    (71, 20): ("met4", "#708090", 9),
}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640)
    args = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    for (layer, datatype), (name, colour, order) in sorted(LAYERS.items(), key=lambda item: item[1][2]):
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = view.box()
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
