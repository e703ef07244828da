# ------------------------------------------------------------------------------
# flow_png.py  Picture of the routed logic from its GDS
# ------------------------------------------------------------------------------
# Run with the Python that has the klayout module:
#   $PYTHON_EXE scripts/flow_png.py GDS CELL PNG [WIDTH]
import sys

import klayout.lay as lay

# ---------------------------------------------------------------- layers
# Cell outlines and the routing layers of sky130, lowest first
LAYERS = [
    ("outline", 236, 0, 0xc0c0c0, 0x00),
    ("met1",     68, 20, 0x4060ff, 0x50),
    ("met2",     69, 20, 0xff60c0, 0x50),
    ("met3",     70, 20, 0x20c0c0, 0x50),
    ("met4",     71, 20, 0xc0a000, 0x40),
    ("met5",     72, 20, 0x808080, 0x30),
]


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit("usage: flow_png.py GDS CELL PNG [WIDTH]")
    gds, cell, png = argv[1:4]
    width = int(argv[4]) if len(argv) == 5 else 800

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    top = layout.cell(cell)
    if top is None:
        sys.exit(f"flow_png.py: no cell {cell} in {gds}")
    view.select_cell(top.cell_index(), index)
    view.max_hier()

    view.clear_layers()
    for name, layer, datatype, colour, _ in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 1 if name == "outline" else 5
        view.insert_layer(view.end_layers(), props)

    view.zoom_fit()
    box = top.dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv)
