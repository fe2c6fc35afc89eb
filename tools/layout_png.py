#!/usr/bin/env python3
# ==============================================================================
# layout_png.py  Picture of the drawn cells side by side
# ==============================================================================
"""Usage: $PYTHON_EXE tools/layout_png.py OUT.png CELL.gds [CELL.gds ...]

Each GDS holds a top cell named as the file. The cells are placed left to right
in the order given, with the name above each, in the kit's layer colours.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# ---- picture --------------------------------------------------------------------
WIDTH_PX  = 1200
HEIGHT_PX = 600
GAP_UM    = 10.0
MARGIN_UM = 4.0
NAME_UM   = 5.0                  # text height of each cell's name
TEXT      = (63, 0)              # TEXT.drawing


def layer_properties():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        sys.exit("layout_png: PDK_ROOT is not set")
    path = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"
    if not path.is_file():
        sys.exit(f"layout_png: {path}: no such layer map")
    return path


def combine(paths):
    """One layout with every cell placed left to right, bottoms aligned."""
    combined = db.Layout()
    combined.dbu = 0.001
    top = combined.create_cell("core")
    text_layer = combined.layer(*TEXT)
    x = 0.0

    for path in paths:
        path = Path(path)
        if not path.is_file():
            sys.exit(f"layout_png: {path}: no such file")
        source = db.Layout()
        source.read(str(path))
        cell = source.cell(path.stem)
        if cell is None or cell.bbox().empty():
            sys.exit(f"layout_png: {path}: no cell {path.stem}, or it is empty")

        target = combined.create_cell(path.stem)
        target.copy_tree(cell)
        box = target.dbbox()
        shift = db.DTrans(x - box.left, -box.bottom)
        top.insert(db.DCellInstArray(target.cell_index(), shift))

        name = db.DText(path.stem, db.DTrans(x, box.height() + NAME_UM / 2))
        name.size = NAME_UM
        top.shapes(text_layer).insert(name)
        x += box.width() + GAP_UM
    return combined, top


def main(argv):
    if len(argv) < 2:
        sys.exit(__doc__)
    out, paths = Path(argv[0]), argv[1:]
    combined, top = combine(paths)

    # ---- view ---------------------------------------------------------------------
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("default-text-size", str(NAME_UM))
    view.set_config("text-color", "#000000")
    view.set_config("apply-text-trans", "true")
    view.set_config("grid-visible", "false")
    index = view.show_layout(combined, False)
    view.active_cellview_index = index
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(layer_properties()))
    view.max_hier()

    box = top.dbbox().enlarged(MARGIN_UM, MARGIN_UM + NAME_UM)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(str(out), WIDTH_PX, HEIGHT_PX, 0, 2, 0, box, False)
    print(f"{out}: {out.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main(sys.argv[1:])
