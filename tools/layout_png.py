# Generates doc/delay_line_layout.png from the drawn delay line's GDS.
# Run as: $PYTHON_EXE tools/layout_png.py build/layout/delay_line.gds doc/delay_line_layout.png
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 layer, colour, stipple (0 solid, 1 hollow, others hatched), drawn from bottom to top
LAYERS = [
    ("nwell", 64, 20, 0xd8d8a0, 5),
    ("diff", 65, 20, 0x40a040, 0),
    ("tap", 65, 44, 0x80c080, 0),
    ("poly", 66, 20, 0xd03030, 0),
    ("li1", 67, 20, 0x9060c0, 0),
    ("met1", 68, 20, 0x3070e0, 0),
    ("met2", 69, 20, 0xe08020, 0),
    ("met3", 70, 20, 0x20b0b0, 5),
    ("capm", 89, 44, 0xe040a0, 0),
    ("met4", 71, 20, 0x606060, 9),
]
WIDTH = 1200


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    view.clear_layers()
    for name, layer, datatype, colour, stipple in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = stipple
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    box = view.active_cellview().cell.dbbox().enlarged(1, 1)
    height = round(WIDTH * box.height() / box.width())
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: layout_png.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
