"""Each bit cell's n-well in the drawn column, found under its VDDC label, and the strip that
one row of abutted columns makes, for the row well block (area in um2, edge in um)."""

import argparse
import re
import sys

import klayout.db as db

NWELL = (64, 20)
MET1_LABEL = (68, 5)


def cell_wells(path, cell_name="column"):
    """Return {row: (width_um, height_um)} of the n-well under each VDDC label."""
    layout = db.Layout()
    layout.read(path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise ValueError(f"{path} has no cell {cell_name}")
    dbu = layout.dbu
    outline = cell.bbox()
    wells = db.Region(cell.begin_shapes_rec(layout.layer(*NWELL)))
    wells.merge()

    found = {}
    shapes = cell.begin_shapes_rec(layout.layer(*MET1_LABEL))
    while not shapes.at_end():
        shape = shapes.shape()
        match = re.fullmatch(r"VDDC(\d+)", shape.text_string) if shape.is_text() else None
        if match:
            point = shapes.trans() * shape.text.trans.disp
            pieces = list(wells.interacting(db.Region(db.Box(point, point).enlarged(1))).each())
            if len(pieces) != 1:
                raise ValueError(f"VDDC{match[1]} is not on exactly one n-well")
            box = pieces[0].bbox()
            if not pieces[0].is_box():
                raise ValueError(f"the n-well of VDDC{match[1]} is not a rectangle")
            if box.left != outline.left or box.right != outline.right:
                raise ValueError(f"the n-well of VDDC{match[1]} does not reach both sides of the column")
            found[int(match[1])] = (box.width() * dbu, box.height() * dbu)
        shapes.next()
    if not found:
        raise ValueError(f"{path} has no VDDC label on metal1")
    return found


def row_strip(wells, columns):
    """Width and height of one cell's well, then area and perimeter of a row of columns."""
    sizes = {(round(width, 4), round(height, 4)) for width, height in wells.values()}
    if len(sizes) != 1:
        raise ValueError(f"the cells' n-wells differ: {sorted(sizes)}")
    width, height = sizes.pop()
    return width, height, columns * width * height, 2.0 * (columns * width + height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--columns", type=int, default=16)
    args = parser.parse_args()
    try:
        width, height, area, perimeter = row_strip(cell_wells(args.gds), args.columns)
    except (ValueError, RuntimeError) as problem:
        sys.exit(f"well_strip: {problem}")
    print(f"well_width_um = {width:.3f}")
    print(f"well_height_um = {height:.3f}")
    print(f"strip_area_um2 = {area:.3f}")
    print(f"strip_perimeter_um = {perimeter:.3f}")


if __name__ == "__main__":
    main()
