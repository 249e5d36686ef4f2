"""Picture of a built GDS for the docs: $PYTHON_EXE layout/plot.py GDS PNG."""

import sys

import klayout.lay as lay

# Drawn layers shown, with their colours; implants, wells and markers are left out.
SHOWN = {
    (65, 20): 0x30c030, (65, 44): 0x208020, (66, 20): 0xd03030, (67, 20): 0x9090f0,
    (68, 20): 0x4070ff, (69, 20): 0xe0a000, (70, 20): 0x20c0c0, (71, 20): 0xc060c0,
    (89, 44): 0x906030, (86, 20): 0xff80ff,
}


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour in SHOWN.items():
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.save_image(png, 900, 900)


if __name__ == "__main__":
    main()
