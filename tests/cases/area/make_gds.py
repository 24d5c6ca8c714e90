"""Hand-made layouts for the area table"""

import sys
from pathlib import Path

import klayout.db as db

MET1, MET2 = (68, 20), (69, 20)
MADE_BY = "tests/cases/area/make_gds.py"


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def cell_with_box(layout, name, box):
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(*MET1)).insert(db.DBox(*box))
    return cell


def place(top, cell, trans):
    top.insert(db.DCellInstArray(cell.cell_index(), trans))


def save(layout, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_libname = f"made by {MADE_BY}"
    options.gds2_write_timestamps = False
    layout.write(str(path), options)
    print(f"make_gds: wrote {path}", flush=True)


# Two cells, the right one mirrored about the x axis, and a route in the top cell
def two_instances(folder):
    layout = new_layout()
    top = layout.create_cell("pair")
    left = cell_with_box(layout, "pair_left", (0, 0, 10, 4))
    right = cell_with_box(layout, "pair_right", (1, 2, 7, 5))
    place(top, left, db.DTrans(db.DTrans.R0, 0, 0))
    place(top, right, db.DTrans(db.DTrans.M0, 20, 10))
    top.shapes(layout.layer(*MET2)).insert(db.DBox(-2, -3, 30, 1))
    save(layout, folder / "two_instances.gds")


# Two cells whose boxes overlap by 4 x 4 um
def overlap(folder):
    layout = new_layout()
    top = layout.create_cell("overlap")
    first = cell_with_box(layout, "overlap_a", (0, 0, 10, 10))
    second = cell_with_box(layout, "overlap_b", (0, 0, 10, 8))
    place(top, first, db.DTrans(db.DTrans.R0, 0, 0))
    place(top, second, db.DTrans(db.DTrans.R0, 6, 6))
    save(layout, folder / "overlap.gds")


# One cell and a route beside it
def one_instance(folder):
    layout = new_layout()
    top = layout.create_cell("single")
    only = cell_with_box(layout, "single_only", (0, 0, 5, 5))
    place(top, only, db.DTrans(db.DTrans.R0, 1, 1))
    top.shapes(layout.layer(*MET2)).insert(db.DBox(0, 0, 8, 2))
    save(layout, folder / "one_instance.gds")


# Three copies of one cell in an array of 5 um pitch
def row_array(folder):
    layout = new_layout()
    top = layout.create_cell("row")
    unit = cell_with_box(layout, "row_unit", (0, 0, 2, 3))
    top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(), db.DVector(5, 0), db.DVector(0, 1), 3, 1))
    save(layout, folder / "row_array.gds")


# Shapes in the top cell and no subcell
def no_instances(folder):
    layout = new_layout()
    top = layout.create_cell("bare")
    top.shapes(layout.layer(*MET1)).insert(db.DBox(0, 0, 10, 10))
    save(layout, folder / "no_instances.gds")


# Two cells that nothing places
def two_tops(folder):
    layout = new_layout()
    cell_with_box(layout, "first", (0, 0, 1, 1))
    cell_with_box(layout, "second", (0, 0, 2, 2))
    save(layout, folder / "two_tops.gds")


# Broken files: the first half of a good stream, text, and nothing
def broken(folder):
    stream = (folder / "two_instances.gds").read_bytes()
    (folder / "truncated.gds").write_bytes(stream[: len(stream) // 2])
    (folder / "garbled.gds").write_text(f"not a layout, written by {MADE_BY}\n")
    (folder / "empty.gds").write_bytes(b"")
    print(f"make_gds: wrote truncated.gds, garbled.gds and empty.gds in {folder}", flush=True)


def write_all(folder):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for make in (two_instances, overlap, one_instance, row_array, no_instances, two_tops, broken):
        make(folder)
    return folder


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit(f"usage: python {MADE_BY} FOLDER")
    write_all(sys.argv[1])
