# ------------------------------------------------------------------------------
# plot_layout.py    datasheet picture of the bitcell layout
# ------------------------------------------------------------------------------
"""Run with $PYTHON_EXE, whose Python carries the klayout module."""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build/layout/bitcell.gds"
OUTPUT = ROOT / "doc/bitcell_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Drawing layers shown, bottom to top (GDS layer, datatype)
SHOWN = [(64, 20), (65, 20), (66, 20), (66, 44), (67, 20), (67, 44),
         (68, 20), (68, 44), (69, 20), (69, 44), (70, 20)]

PIXELS_PER_UM = 60
GAP_UM = 1.0


def build_sheet(source):
    """Return a layout with the cell alone on the left and a mirrored 2 x 2 tile on the right."""
    sheet = db.Layout()
    sheet.dbu = source.dbu
    cell = sheet.create_cell("bitcell")
    cell.copy_tree(source.cell("bitcell"))
    top = sheet.create_cell("sheet")

    box = cell.bbox()
    width, height = box.width(), box.height()
    gap = int(GAP_UM / sheet.dbu)
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, False, 0, 0)))
    left = width + gap
    for row in range(2):
        for column in range(2):
            if row % 2:
                trans = db.Trans(0, True, left + column * width, 2 * height)
            else:
                trans = db.Trans(0, False, left + column * width, 0)
            top.insert(db.CellInstArray(cell.cell_index(), trans))
    return sheet, top


def main():
    if not GDS.exists():
        sys.exit(f"plot_layout: {GDS} is missing; build the layout first")
    source = db.Layout()
    source.read(str(GDS))
    sheet, top = build_sheet(source)

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.create_layout(True)
    view.cellview(index).layout().assign(sheet)
    view.cellview(index).cell_name = "sheet"
    view.load_layer_props(str(PROPERTIES))
    shown = set(SHOWN)
    for layer in view.each_layer():
        properties = layer.source_layer, layer.source_datatype
        layer.visible = properties in shown
    view.max_hier()
    view.zoom_fit()

    box = view.cellview(index).layout().top_cell().dbbox()
    width = int(box.width() * PIXELS_PER_UM)
    height = int(box.height() * PIXELS_PER_UM)
    view.save_image(str(OUTPUT), width, height)
    print(f"{OUTPUT.relative_to(ROOT)}: {width} x {height} pixels, {OUTPUT.stat().st_size} bytes")


if __name__ == "__main__":
    main()
