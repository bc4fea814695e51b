#!/usr/bin/env python3
"""Layout pictures of the bit cell and an array corner"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

# Corner of the array: the replica column and the first two real columns, two
# rows with the well tie strip between them and the substrate tie strips below and above
CORNER_UM = (-0.5, -0.6, 10.4, 7.4)
PICTURES = [
    ("layout_bitcell.png", "bitcell", None, 520, 480),
    ("layout_array_corner.png", "sram_array", CORNER_UM, 720, 528),
]


def kit_layer_table():
    root = os.environ.get("PDK_ROOT", "")
    path = os.path.join(root, "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    return path if root and os.path.isfile(path) else None


def render(gds, folder, name, cell_name, box_um, width, height, layer_table):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, False)
    layout = view.cellview(index).layout()
    cell = layout.cell(cell_name)
    if cell is None:
        raise SystemExit(f"pictures: {gds} has no cell {cell_name}")
    view.cellview(index).cell = cell
    if layer_table:
        view.load_layer_props(layer_table, True)
    view.max_hier()

    # Frame the whole cell unless a box is given, with a small margin
    if box_um is None:
        box = cell.dbbox().enlarged(0.3, 0.3)
    else:
        box = db.DBox(*box_um)
    path = os.path.join(folder, name)
    view.save_image_with_options(path, width, height, 0, 1, 0, box, False)
    print(f"pictures: {cell_name} -> {path} ({os.path.getsize(path)} bytes)")


def main(arguments):
    if len(arguments) != 2:
        print("usage: pictures.py GDS FOLDER", file=sys.stderr)
        return 2
    gds, folder = arguments
    if not os.path.isfile(gds):
        print(f"pictures: no GDS file at {gds}", file=sys.stderr)
        return 2

    layer_table = kit_layer_table()
    if layer_table is None:
        print("pictures: the kit's sg13g2.lyp is not under PDK_ROOT, so KLayout's own colours are used")
    os.makedirs(folder, exist_ok=True)
    for name, cell_name, box_um, width, height in PICTURES:
        render(gds, folder, name, cell_name, box_um, width, height, layer_table)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
