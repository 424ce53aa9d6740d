import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import fold_core  # noqa: E402

NETLIST = """
.subckt pair INA INB OUTA OUTB PA PB TPRE TFOLD VCC VSS
XQA1 PA INA EA VSS npn13G2 Nx=1
XQA2 PA INA EA VSS npn13G2 Nx=1
XQB1 PB INB EB VSS npn13G2 Nx=1
XQB2 PB INB EB VSS npn13G2 Nx=1 ; comment
XQ3A OUTA PB FA VSS npn13G2 Nx=1
XQ3B OUTA PB FA VSS npn13G2 Nx=1
XQ4A OUTB PA FB VSS npn13G2 Nx=1
XQ4B OUTB PA FB VSS npn13G2 Nx=1
XREA EA TPRE VSS rppd w=6u
+ l=4.35u
XREB EB TPRE VSS rppd w=6u l=4.35u
.ends pair
"""


def boxes(cell, layer):
    return [polygon.bounding_box() for polygon in cell.polygons if (polygon.layer, polygon.datatype) == layer]


def test_rppd_contacts_sit_exactly_on_the_salblock_rule():
    cell = gdstk.Cell("r")
    heads = fold_core.rppd(cell, 1.0, 2.0, 2.0, 3.0)
    (_, sal_low), (_, sal_high) = boxes(cell, fold_core.SALBLOCK)[0]
    (poly_x0, poly_y0), (poly_x1, poly_y1) = boxes(cell, fold_core.GATPOLY)[0]
    contacts = boxes(cell, fold_core.CONT)
    assert len(contacts) == 2 * 6
    for (x0, y0), (x1, y1) in contacts:
        gap = sal_low - y1 if y1 <= sal_low else y0 - sal_high
        assert gap == pytest.approx(0.2)
        assert min(x0 - poly_x0, poly_x1 - x1, y0 - poly_y0, poly_y1 - y1) >= 0.07 - 1e-9
    assert heads == [(pytest.approx(2.0), pytest.approx(1.72)), (pytest.approx(2.0), pytest.approx(5.28))]


def test_rppd_across_turns_every_layer():
    along_y, along_x = gdstk.Cell("y"), gdstk.Cell("x")
    fold_core.rppd(along_y, 0, 0, 4.0, 2.84)
    fold_core.rppd(along_x, 0, 0, 4.0, 2.84, along="x")
    (_, _), (x1, y1) = boxes(along_y, fold_core.POLYRES)[0]
    (_, _), (u1, v1) = boxes(along_x, fold_core.POLYRES)[0]
    assert (x1, y1) == (pytest.approx(v1), pytest.approx(u1))


def test_netlist_reader_keeps_names_and_sizes(tmp_path):
    path = tmp_path / "pair.sp"
    path.write_text(NETLIST)
    ports, body = fold_core.read_netlist(path)["pair"]
    assert ports[:2] == ["INA", "INB"]
    resistors = [(nodes, params) for _, nodes, model, params in body if model == "rppd"]
    assert resistors[0] == (["EA", "TPRE", "VSS"], {"w": "6u", "l": "4.35u"})
    assert fold_core.microns("4.35u") == pytest.approx(4.35)


def test_units_are_common_centroid(tmp_path):
    path = tmp_path / "pair.sp"
    path.write_text(NETLIST)
    cells = fold_core.read_netlist(path)
    column = fold_core.Column("XS", "pair", cells["pair"][0], cells)
    slots = column.slots([6, 4])
    for pair in column.pairs:
        centres = []
        for side in pair:
            places = [slot for slot, unit in slots if unit[0] == side]
            centres.append(sum(places) / len(places))
        assert centres[0] == pytest.approx(centres[1])
    assert sorted(slot for slot, _ in slots) == [1, 2, 3, 4, 6, 7, 8, 9]


def test_drops_keep_their_spacing():
    taken = [1.0, 1.5, 2.4]
    x = fold_core.clear_x(0.0, 4.0, taken)
    assert all(abs(x - other) >= 0.8 for other in taken)
    with pytest.raises(ValueError):
        fold_core.clear_x(1.0, 2.0, [1.5])


def test_output_tracks_flank_the_units(tmp_path):
    path = tmp_path / "pair.sp"
    path.write_text(NETLIST)
    cells = fold_core.read_netlist(path)
    column = fold_core.Column("XS", "pair", cells["pair"][0], cells)
    left, right = column.tracks["OUTA"], column.tracks["OUTB"]
    assert left < -fold_core.NPN["outline"][2] < fold_core.NPN["outline"][2] < right
    assert column.tracks["PA"] - column.tracks["PB"] >= 1.5
