"""Draw the core's layout (docs/iselp_core_layout.png) from its GDS with KLayout's Python.

    $PYTHON_EXE layout/png.py build/layout/iselp_core.gds docs/iselp_core_layout.png

Shows the wells, diffusion, poly, metals 1-4 and the MIM layer in the kit's GDS numbers.
"""
import sys

import klayout.db as db
import klayout.lay as lay

# (layer, datatype): (fill colour, frame colour, dither pattern, name), drawn bottom to top
LAYERS = [
    ((64, 20), 0x9ec5e8, 0x5a8fbf, 1, "nwell"),
    ((65, 20), 0x6fbf6f, 0x3f8f3f, 0, "diff"),
    ((66, 20), 0xd9534f, 0xa02f2b, 0, "poly"),
    ((67, 20), 0x9b59b6, 0x6c3483, 5, "li"),
    ((68, 20), 0x3b7dd8, 0x1f4f9f, 9, "met1"),
    ((69, 20), 0xe67e22, 0xa8560f, 10, "met2"),
    ((70, 20), 0x2ecc71, 0x1e8449, 11, "met3"),
    ((71, 20), 0xf1c40f, 0xb7950b, 12, "met4"),
    ((89, 44), 0x7f8c8d, 0x34495e, 2, "capm"),
]


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (number, datatype), fill, frame, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@1"
        props.fill_color, props.frame_color, props.dither_pattern = fill, frame, dither
        props.transparent = True
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = round(width * box.height() / box.width())
    view.save_image(png, width, height)
    print(f"{png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main(*sys.argv[1:3])
