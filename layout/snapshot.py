import sys

import klayout.lay as lay

# layer colours for the picture, by (layer, datatype)
COLOURS = {
    (64, 20): 0xc8e6c9, (65, 20): 0x4caf50, (65, 44): 0x2e7d32, (66, 20): 0xe53935, (67, 20): 0x8d6e63,
    (68, 20): 0x1e88e5, (69, 20): 0xab47bc, (70, 20): 0x26a69a, (71, 20): 0xffb300, (89, 44): 0x6d4c41,
}


def main(gds, png, width=640, height=480):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour in COLOURS.items():
        props = lay.LayerProperties()
        props.source = f"{layer}/{datatype}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.zoom_fit()
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(*sys.argv[1:3])
