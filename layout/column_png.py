"""Draw doc/column_layout.png from the column's GDS: the whole column turned on its side, and
below it the foot (periphery and the first bit cells) at a larger scale."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

FOOT_UM = 34.0
IMAGE_WIDTH = 800


def main(gds, png, layer_properties):
    source = db.Layout()
    source.read(gds)
    column = source.cell("column")
    if column is None:
        sys.exit(f"{gds} has no cell named column")
    bbox = column.dbbox()
    dbu = source.dbu

    # the foot as its own cell, clipped to its first FOOT_UM micrometres
    foot_box = db.Box(column.bbox().left, column.bbox().bottom, column.bbox().right,
                      column.bbox().bottom + int(FOOT_UM / dbu))
    foot = source.cell(source.clip(column.cell_index(), foot_box))

    sheet = source.create_cell("sheet")
    turn = db.DCplxTrans(1.0, 270.0, False, 0.0, bbox.right)
    sheet.insert(db.DCellInstArray(column.cell_index(), turn))
    scale = bbox.height() / FOOT_UM
    turn_foot = db.DCplxTrans(scale, 270.0, False, 0.0, -2.0)
    sheet.insert(db.DCellInstArray(foot.cell_index(), turn_foot))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.show_layout(source, False)
    view.active_cellview().cell = sheet
    if layer_properties:
        view.load_layer_props(layer_properties, index, False)
    view.max_hier()
    view.zoom_fit()
    area = sheet.dbbox()
    height = max(int(IMAGE_WIDTH * area.height() / area.width()), 40)
    view.save_image_with_options(png, IMAGE_WIDTH, height, 0, 0, 0, area, False)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: column_png.py COLUMN.gds OUT.png [LAYERS.lyp]")
    main(sys.argv[1], sys.argv[2], sys.argv[3] if len(sys.argv) == 4 and os.path.exists(sys.argv[3]) else None)
