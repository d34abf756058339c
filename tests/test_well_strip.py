"""The row well figures that layout/well_strip.py takes from the column's GDS."""
import pathlib
import sys

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import well_strip  # noqa: E402


def write_column(path, wells, width_um=3.1):
    """A stand-in column: one n-well a row, given as (bottom, height) in um, each under its
    VDDC label, inside a metal1 outline of the column's width."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("column")
    nwell = layout.layer(64, 20)
    label = layout.layer(68, 5)
    metal1 = layout.layer(68, 20)
    top = max(bottom + height for bottom, height in wells) + 1.0
    cell.shapes(metal1).insert(db.DBox(0, 0, width_um, top))
    for row, (bottom, height) in enumerate(wells):
        cell.shapes(nwell).insert(db.DBox(0, bottom, width_um, bottom + height))
        cell.shapes(label).insert(db.DText(f"VDDC{row}", db.DTrans(db.DVector(0.1, bottom + height / 2))))
    layout.write(str(path))
    return path


def test_known_strip(tmp_path):
    gds = write_column(tmp_path / "column.gds", [(1.0, 1.865), (5.44, 1.865)])
    width, height, area, perimeter = well_strip.row_strip(well_strip.cell_wells(str(gds)), 16)
    assert width == pytest.approx(3.1)
    assert height == pytest.approx(1.865)
    assert area == pytest.approx(92.504, abs=1e-3)
    assert perimeter == pytest.approx(102.93, abs=1e-3)
    _, _, area_one, perimeter_one = well_strip.row_strip(well_strip.cell_wells(str(gds)), 1)
    assert area_one == pytest.approx(5.7815, abs=1e-4)
    assert perimeter_one == pytest.approx(9.93, abs=1e-3)


@pytest.mark.parametrize("wells", [[(1.0, 1.9), (5.44, 1.865)], [(1.0, 1.865), (5.44, 1.9)]])
def test_unequal_cells_fail(tmp_path, wells):
    gds = write_column(tmp_path / "column.gds", wells)
    with pytest.raises(ValueError, match="differ"):
        well_strip.row_strip(well_strip.cell_wells(str(gds)), 16)


def test_well_short_of_the_side_fails(tmp_path):
    gds = write_column(tmp_path / "column.gds", [(1.0, 1.865)])
    layout = db.Layout()
    layout.read(str(gds))
    cell = layout.cell("column")
    cell.shapes(layout.layer(68, 20)).insert(db.DBox(-0.5, 0, 0, 1))
    layout.write(str(gds))
    with pytest.raises(ValueError, match="both sides"):
        well_strip.cell_wells(str(gds))


def test_missing_label_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("column")
    cell.shapes(layout.layer(64, 20)).insert(db.DBox(0, 0, 3.1, 1.865))
    layout.write(str(tmp_path / "column.gds"))
    with pytest.raises(ValueError, match="no VDDC label"):
        well_strip.cell_wells(str(tmp_path / "column.gds"))


def test_garbled_file_fails(tmp_path):
    gds = tmp_path / "column.gds"
    gds.write_bytes(b"not a stream file")
    with pytest.raises(RuntimeError):
        well_strip.cell_wells(str(gds))


def test_built_column():
    gds = ROOT / "build" / "layout" / "column.gds"
    if not gds.exists():
        pytest.skip("the column is not built")
    wells = well_strip.cell_wells(str(gds))
    assert sorted(wells) == list(range(16))
    width, height, area, perimeter = well_strip.row_strip(wells, 16)
    assert 2.0 < width < 5.0 and 0.84 <= height < 4.0
