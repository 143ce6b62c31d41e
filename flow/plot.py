import sys

import klayout.lay as lay

WIDTH = 640

# routing metals by GDS layer
LAYERS = [("M2", "20/0", 0x1f77b4), ("M3", "30/0", 0xd62728), ("M4", "40/0", 0x2ca02c),
          ("M5", "50/0", 0x9467bd), ("M6", "60/0", 0xff7f0e), ("M7", "70/0", 0x17becf)]


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.clear_layers()
    for name, source, color in LAYERS:
        node = lay.LayerPropertiesNode()
        node.name = name
        node.source = source
        node.fill_color = node.frame_color = color
        node.dither_pattern = 0
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.save_image_with_options(png, WIDTH, WIDTH, 0, 0, 0, view.box(), False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py FINAL.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
