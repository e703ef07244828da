# ------------------------------------------------------------------------------
# layout_png.py  Picture of a drawn block from its GDS
# ------------------------------------------------------------------------------
# Run with the Python that has the klayout module:
#   $PYTHON_EXE scripts/layout_png.py GDS CELL PNG [WIDTH]
import sys

import klayout.db as db
import klayout.lay as lay

# ---------------------------------------------------------------- layers
# sky130 drawing layers, lowest first, with their colours
LAYERS = [
    ("nwell",  64, 20, 0x8080ff, 0x40),
    ("diff",   65, 20, 0x00c000, 0x60),
    ("poly",   66, 20, 0xff0000, 0x80),
    ("li1",    67, 20, 0xb060ff, 0x60),
    ("met1",   68, 20, 0x4060ff, 0x50),
    ("met2",   69, 20, 0xff60c0, 0x50),
    ("met3",   70, 20, 0x20c0c0, 0x50),
    ("met4",   71, 20, 0xc0a000, 0x40),
    ("capm",   89, 44, 0x808080, 0x40),
]


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit("usage: layout_png.py GDS CELL PNG [WIDTH]")
    gds, cell, png = argv[1:4]
    width = int(argv[4]) if len(argv) == 5 else 900

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"layout_png.py: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()

    view.clear_layers()
    for name, layer, datatype, colour, _ in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
