"""Dnwell check: every nfet of an array, or every thick-oxide nfet of a DAC, lies inside dnwell, and
the n-well ring closes the p-well."""
import argparse
import sys

import klayout.db as db

from eisberg.checks.blocks import LayoutProblem, flat_layout, print_outcome, region

MOST_PRINTED = 10


def _where(layout, box):
    centre = box.center()
    return f"({centre.x * layout.dbu:.3f}, {centre.y * layout.dbu:.3f}) um"


def check_layout(layout, top, thick_only=False):
    """(problems, report) of one block as printable lines; no problem passes.

    With thick_only, only the nfets under the thick-oxide marker must lie in dnwell: a DAC's thin
    nfets sit on VSS in the substrate.
    """
    cell = layout.cell(top)
    if cell is None:
        raise LayoutProblem(f"no cell {top}")
    poly, diff, nsdm = region(layout, cell, "poly"), region(layout, cell, "diff"), region(layout, cell, "nsdm")
    dnwell, nwell = region(layout, cell, "dnwell"), region(layout, cell, "nwell")
    gates = (poly & diff & nsdm).merged()
    kind = "nfet"
    if thick_only:
        gates = gates & region(layout, cell, "hvi")
        kind = "thick-oxide nfet"
    if gates.is_empty():
        raise LayoutProblem(f"{top} has no {kind}")
    problems = []

    # Find every nfet gate that lies outside dnwell, even in part
    outside = [piece.bbox() for piece in gates.each() if not (db.Region(piece) - dnwell).is_empty()]
    for box in outside[:MOST_PRINTED]:
        problems.append(f"{kind} gate at {_where(layout, box)} lies outside dnwell")
    if len(outside) > MOST_PRINTED:
        problems.append(f"and {len(outside) - MOST_PRINTED} more {kind} gates outside dnwell")

    # Require the n-well to cover every edge of the dnwell, which closes the p-well inside it
    if dnwell.is_empty():
        problems.append("the block has no dnwell")
    else:
        gaps = dnwell.edges() - nwell
        for edge in list(gaps.each())[:MOST_PRINTED]:
            problems.append(f"the n-well ring is open along the dnwell's edge at {_where(layout, edge.bbox())}, "
                            f"{edge.length() * layout.dbu:.3f} um")
    report = [f"{gates.count()} {kind} gates inside dnwell, {dnwell.count()} dnwell closed by its n-well ring"]
    return problems, ([] if problems else report)


def check_block(gds_folder, block, thick_only=False):
    """Check one block and print its state; return 1 when it fails or cannot be read."""
    try:
        problems, report = check_layout(flat_layout(gds_folder, block), block, thick_only)
    except LayoutProblem as error:
        print(f"FAIL {block}: {error}")
        return 1
    return print_outcome("dnwell check", block, problems, report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.checks.dnwell", description=__doc__)
    parser.add_argument("folder", help="folder of the GDS files, one cell a file")
    parser.add_argument("blocks", nargs="+", help="blocks to check")
    parser.add_argument("--thick-only", action="store_true",
                        help="require only the thick-oxide nfets in dnwell, as a DAC's thin nfets sit on VSS")
    args = parser.parse_args(argv)
    failed = sum(check_block(args.folder, block, args.thick_only) for block in args.blocks)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
