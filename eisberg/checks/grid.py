"""Grid check: every vertex and instance origin of a block lies on the kit's manufacturing grid."""
import argparse
import sys

from eisberg.checks.blocks import LayoutProblem, block_files
from eisberg.tech import RULES

GRID_NM = RULES["grid"]


def grid_in_units(layout):
    """The grid in database units; a unit that does not divide the grid is a problem."""
    units = GRID_NM * 1e-3 / layout.dbu
    if abs(units - round(units)) > 1e-6 or round(units) < 1:
        raise LayoutProblem(f"a database unit of {layout.dbu:g} um does not divide the {GRID_NM} nm grid")
    return round(units)


def _shape_points(shape):
    """Every vertex of a shape, and the origin of a label."""
    if shape.is_box():
        box = shape.box
        return [box.p1, box.p2]
    if shape.is_polygon() or shape.is_simple_polygon():
        polygon = shape.polygon
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        return points
    if shape.is_path():
        return list(shape.path.each_point())
    if shape.is_text():
        return [shape.text.trans.disp]
    return []


def _where(layout, point):
    return f"({point.x * layout.dbu:.4f}, {point.y * layout.dbu:.4f}) um"


def off_grid(layout, cell):
    """(what, place) of each shape vertex and instance origin of one cell that lies off the grid."""
    grid = grid_in_units(layout)
    found = []

    def off(value):
        return value % grid != 0

    # Check the cell's own shapes
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in cell.shapes(index).each():
            bad = [point for point in _shape_points(shape) if off(point.x) or off(point.y)]
            if shape.is_path() and off(shape.path.width):
                found.append((f"layer {info.layer}/{info.datatype} path width {shape.path.width * layout.dbu:g} um",
                              _where(layout, shape.path.bbox().center())))
            if bad:
                kind = "label" if shape.is_text() else "vertex"
                found.append((f"layer {info.layer}/{info.datatype} {kind}", _where(layout, bad[0])))

    # Check each instance's origin, its array steps and its rotation
    for instance in cell.each_inst():
        child = layout.cell(instance.cell_index).name
        trans = instance.cplx_trans
        origin = instance.trans.disp
        if trans.is_mag() or not trans.is_ortho():
            found.append((f"instance of {child} with magnification {trans.mag:g} or angle {trans.angle:g}",
                          _where(layout, origin)))
        elif off(origin.x) or off(origin.y):
            found.append((f"instance of {child} origin", _where(layout, origin)))
        if instance.is_regular_array():
            for step in (instance.a, instance.b):
                if off(step.x) or off(step.y):
                    found.append((f"instance array of {child} step ({step.x}, {step.y})", _where(layout, origin)))
    return found


def check_block(folder, block):
    """Print each offender of the block's files and return their count; a file that cannot be read counts as one."""
    try:
        files = block_files(folder, block)
    except LayoutProblem as error:
        print(f"FAIL {block}: {error}")
        return 1
    failed = 0
    for name, (path, layout) in sorted(files.items()):
        try:
            offenders = off_grid(layout, layout.cell(name))
        except LayoutProblem as error:
            print(f"FAIL {path}: {error}")
            failed += 1
            continue
        for what, place in offenders:
            print(f"FAIL {path}: cell {name}, {what} at {place} is off the {GRID_NM} nm grid")
        failed += len(offenders)
    print(f"grid check: {block}, {len(files)} files, {failed} off the {GRID_NM} nm grid")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.checks.grid", description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="folder of the GDS files, one cell a file")
    parser.add_argument("blocks", nargs="+", help="top cells to check with every cell below them")
    args = parser.parse_args(argv)
    failed = sum(check_block(args.folder, block) for block in args.blocks)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
