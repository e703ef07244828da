# ------------------------------------------------------------------------------
# layout_png.py  Picture of a drawn or routed block from its GDS
# ------------------------------------------------------------------------------
# Run with the Python that has the klayout module:
#   $PYTHON_EXE scripts/layout_png.py GDS CELL PNG [WIDTH [drawn|routed]]
import sys

import klayout.lay as lay

# ---------------------------------------------------------------- layers
# sky130 layers, lowest first: name, layer, datatype, colour, dither pattern
SOLID, HATCHED = 1, 5

LAYER_SETS = {
    "drawn": [
        ("nwell",    64, 20, 0x8080ff, HATCHED),
        ("diff",     65, 20, 0x00c000, HATCHED),
        ("poly",     66, 20, 0xff0000, HATCHED),
        ("li1",      67, 20, 0xb060ff, HATCHED),
        ("met1",     68, 20, 0x4060ff, HATCHED),
        ("met2",     69, 20, 0xff60c0, HATCHED),
        ("met3",     70, 20, 0x20c0c0, HATCHED),
        ("met4",     71, 20, 0xc0a000, HATCHED),
        ("capm",     89, 44, 0x808080, HATCHED),
    ],
    # cell outlines and the routing layers of a standard-cell block
    "routed": [
        ("outline", 236,  0, 0xc0c0c0, SOLID),
        ("met1",     68, 20, 0x4060ff, HATCHED),
        ("met2",     69, 20, 0xff60c0, HATCHED),
        ("met3",     70, 20, 0x20c0c0, HATCHED),
        ("met4",     71, 20, 0xc0a000, HATCHED),
        ("met5",     72, 20, 0x808080, HATCHED),
    ],
}


def main(argv):
    if len(argv) not in (4, 5, 6) or (len(argv) == 6 and argv[5] not in LAYER_SETS):
        sys.exit("usage: layout_png.py GDS CELL PNG [WIDTH [drawn|routed]]")
    gds, cell, png = argv[1:4]
    width = int(argv[4]) if len(argv) >= 5 else 900
    layers = LAYER_SETS[argv[5] if len(argv) == 6 else "drawn"]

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
    for name, layer, datatype, colour, dither in layers:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
