"""Well junctions: drawn shapes against hand calculations, and sram_16x16 as built."""
import klayout.db as db
import pytest

from eisberg import gds
from eisberg.benches import wells
from eisberg.checks.blocks import LayoutProblem
from eisberg.compile.array import compile_array, dnwell_box, library
from eisberg.primitives.periphery import TAP_HEIGHT
from eisberg.reports import factors
from eisberg.tech import LAYERS
from eisberg.tech import RULES as R


def drawn(shapes):
    """A layout of one cell 'case' holding {layer: [polygon points in um]}."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("case")
    for layer, polygons in shapes.items():
        index = layout.layer(*LAYERS[layer])
        for points in polygons:
            cell.shapes(index).insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in points]))
    return layout


def box(x0, y0, x1, y1):
    return [(x0, y0), (x0, y1), (x1, y1), (x1, y0)]


def approx(junction, area, edge, islands):
    print(f"measured {junction}, by hand {area} um2, {edge} um, {islands} islands")
    assert junction.area == pytest.approx(area, abs=1e-6)
    assert junction.edge == pytest.approx(edge, abs=1e-6)
    assert junction.islands == islands


def test_rectangle_with_its_ring():
    # dnwell 10 x 8 um, and a ring 1 um inside and 0.4 um outside it
    ring = [(-0.4, -0.4), (-0.4, 8.4), (10.4, 8.4), (10.4, -0.4), (-0.4, -0.4),
            (1, 1), (9, 1), (9, 7), (1, 7), (1, 1)]
    found = wells.measure(drawn({"dnwell": [box(0, 0, 10, 8)], "nwell": [ring]}), "case")
    approx(found.dnwell, 80, 36, 1)
    approx(found.pwell, 8 * 6, 2 * (8 + 6), 1)
    approx(found.nwell_outside, 10.8 * 8.8 - 80, 2 * (10.8 + 8.8), 1)


def test_l_shape_without_nwell():
    shape = [(0, 0), (10, 0), (10, 4), (4, 4), (4, 8), (0, 8)]
    found = wells.measure(drawn({"dnwell": [shape]}), "case")
    approx(found.dnwell, 10 * 4 + 4 * 4, 2 * (10 + 8), 1)
    approx(found.pwell, 56, 36, 1)
    approx(found.nwell_outside, 0, 0, 0)


def test_column_splits_the_pwell_into_two_islands():
    found = wells.measure(drawn({"dnwell": [box(0, 0, 10, 8)], "nwell": [box(4, -1, 5, 9)]}), "case")
    approx(found.pwell, 4 * 8 + 5 * 8, 2 * (4 + 8) + 2 * (5 + 8), 2)

    # Count the column's ends outside dnwell, but not their edge on the dnwell
    approx(found.nwell_outside, 2, 6, 2)


def test_missing_dnwell_fails():
    with pytest.raises(LayoutProblem, match="no dnwell"):
        wells.measure(drawn({"nwell": [box(0, 0, 1, 1)]}), "case")


def test_sram_16x16_as_built(tmp_path):
    """By hand, for the default sizes: the array is 121.36 um wide (two 8.68 um edge columns and
    16 bitcells of 6.50 um) and 23.32 um high (two 1.58 um tap strips and 18 rows of 1.12 um). The
    ring's inner edge lies 1.595 um in from each side, 0.285 um up from the bottom and 0.625 um
    down from the top, and the dnwell 1.03 um beyond it, so the dnwell spans 0.565 to 120.795 um
    and -0.745 to 23.725 um. Inside the ring, 18 n-well columns 2.0 um wide split the p-well into
    19 islands 22.41 um high whose widths add up to 118.17 - 36.0 = 82.17 um.
    """
    top = compile_array(16, 16, 16)
    gds.write(top, tmp_path)
    found = wells.block_wells(tmp_path, top.name)
    print(found)
    width, height = 120.795 - 0.565, 23.725 + 0.745
    approx(found.dnwell, width * height, 2 * (width + height), 1)
    approx(found.pwell, 82.17 * 22.41, 2 * (82.17 + 19 * 22.41), 19)

    # Check the hand figures against the compiler's own dnwell rectangle
    x0, y0, x1, y1 = dnwell_box(library().frame, top.width, top.height)
    assert (x0, y0, x1, y1) == (565, -745, 120795, 23725)


@pytest.mark.parametrize("rows,columns,pitch,factor", [(2, 2, 2, 1.0), (8, 8, 8, 1.0), (16, 16, 16, 1.0),
                                                      (32, 8, 16, 1.0), (3, 1, 1, 1.0), (16, 16, 16, 1.5)])
def test_ring_inner_edges_lie_over_the_end_tap_strips(rows, columns, pitch, factor):
    """Every block begins and ends in a tap strip, and the ring's inner edges sit at fixed heights
    in them: 0.285 um above the block's bottom and 0.625 um below its top. No n-well column
    therefore needs extending to the ring, whatever the shape, pitch or sizes."""
    sizes = factors.sizes_for(factor)
    top = compile_array(rows, columns, pitch, sizes=sizes)
    x0, y0, x1, y1 = dnwell_box(library(sizes).frame, top.width, top.height)
    inside = R["nwell_inside_dnwell"]
    print(f"sram_{rows}x{columns} pitch {pitch} factor {factor}: ring inner edges at {y0 + inside} and "
          f"{top.height - (y1 - inside)} nm inside the block's bottom and top")
    assert (y0 + inside, top.height - (y1 - inside)) == (285, 625)
    assert y0 + inside < TAP_HEIGHT and y1 - inside > top.height - TAP_HEIGHT
