"""Dummy check: every row of a resistor string ends in an unwired dummy segment at both sides."""
import argparse
import sys

import klayout.db as db

from eisberg.checks.blocks import LayoutProblem, flat_layout, region


def rows_of(layout, top):
    """[(y of the row, [segment boxes left to right])] of the resistor segments, poly under the body marker."""
    cell = layout.cell(top)
    if cell is None:
        raise LayoutProblem(f"no cell {top}")
    bodies = region(layout, cell, "polyres")
    poly = region(layout, cell, "poly")
    segments = [piece.bbox() for piece in poly.each() if not (db.Region(piece) & bodies).is_empty()]
    if not segments:
        raise LayoutProblem(f"{top} has no resistor segment")
    rows = {}
    for box in segments:
        rows.setdefault(box.bottom, []).append(box)
    return [(y, sorted(boxes, key=lambda box: box.left)) for y, boxes in sorted(rows.items())]


def wired(layout, top, box):
    """Whether a segment's terminals reach metal: an mcon over the li that covers either end."""
    cell = layout.cell(top)
    li = region(layout, cell, "li")
    mcon = region(layout, cell, "mcon")
    ends = db.Region(box) & li
    terminals = li.interacting(ends)
    return not (mcon & terminals).is_empty()


def check_layout(layout, top):
    """Print each row's state and return the number of rows that fail."""
    failed = 0
    for y, boxes in rows_of(layout, top):
        states = [wired(layout, top, box) for box in boxes]
        problems = []
        if len(boxes) < 3:
            problems.append(f"only {len(boxes)} segments")
        for side, index in (("left", 0), ("right", -1)):
            if states[index]:
                problems.append(f"its {side} end segment is wired, so it has no dummy there")
        inner = states[1:-1]
        if not all(inner):
            problems.append(f"{inner.count(False)} unwired segments between its ends")
        where = f"row at y = {y * layout.dbu:.3f} um, {len(boxes)} segments"
        if problems:
            failed += 1
            print(f"FAIL {top}: {where}: {'; '.join(problems)}")
        else:
            print(f"ok   {top}: {where}, a dummy at both ends")
    return failed


def check_block(folder, block):
    """Check one string from its GDS files; a file that cannot be read fails."""
    try:
        layout = flat_layout(folder, block)
        failed = check_layout(layout, block)
    except LayoutProblem as error:
        print(f"FAIL {block}: {error}")
        return 1
    print(f"dummy check: {block}, {failed} rows fail")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.checks.dummies", description=__doc__)
    parser.add_argument("folder", help="folder of the GDS files, one cell a file")
    parser.add_argument("blocks", nargs="+", help="strings to check")
    args = parser.parse_args(argv)
    failed = sum(check_block(args.folder, block) for block in args.blocks)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
