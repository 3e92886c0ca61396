# ---------------------------------------------------------------------------
# layout_png: generator of a small PNG of a drawn cell
# ---------------------------------------------------------------------------
"""Generator of a small PNG of a drawn cell: one GDS cell, all levels, in the
kit's KLayout colours (KLayout's Python module).

Usage: $PYTHON_EXE doc/plots/layout_png.py GDS CELL OUT.png [WIDTH_PX]
  GDS:   the layout, e.g. build/layout/mdac_caps.gds (make layout)
  CELL:  the cell to draw (the GDS's top cell for a drawn block)
  WIDTH: the image's width in pixels (default 800); the height follows the
         cell's aspect ratio.
Layers the kit's layer file leaves out (fill, boundaries, text) are not
drawn. A missing file or cell stops the generator with an error.
"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                   "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
# layers left out of the picture: boundary, text, pins' own shapes
HIDDEN_DATATYPES = {2, 4, 25}


def main(argv):
    if len(argv) not in (4, 5):
        sys.exit(__doc__)
    gds, cell, out = argv[1], argv[2], argv[3]
    width = int(argv[4]) if len(argv) == 5 else 800
    for path in (gds, LYP):
        if not os.path.isfile(path):
            sys.exit(f"layout_png: no file {path}")

    layout = db.Layout()
    layout.read(gds)
    if not layout.has_cell(cell):
        sys.exit(f"layout_png: no cell {cell} in {gds}")
    box = layout.cell(cell).dbbox()
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    index = view.load_layout(gds, True)
    view.active_cellview().cell_name = cell
    view.load_layer_props(LYP)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        if props.source_datatype in HIDDEN_DATATYPES:
            props.visible = False
            view.set_layer_properties(it, props)
        it.next()
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(out, width, height)
    del index
    print(f"layout_png: {out} ({width} x {height} px) from {cell} in {gds}")


if __name__ == "__main__":
    main(sys.argv)
