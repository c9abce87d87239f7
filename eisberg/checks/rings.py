"""Ring check: each tile's guard ring closes under li around all its other tap, an n+ ring's n-well too."""
import argparse
import sys

import klayout.db as db

from eisberg.checks.blocks import LayoutProblem, flat_layout, region

# Sheet resistance of li in ohm a square, from the kit's documentation (Parasitics, the typical li figure)
LI_SHEET = 12.8


def loops(shapes):
    """The polygons of a merged region that close around a hole."""
    return [polygon for polygon in shapes.each() if polygon.holes() > 0]


def ring_of(layout, top):
    """The tile's ring: (its tap loop, its li loop), or a LayoutProblem that says which is open."""
    cell = layout.cell(top)
    if cell is None:
        raise LayoutProblem(f"no cell {top}")
    tap = region(layout, cell, "tap")
    if tap.is_empty():
        raise LayoutProblem(f"{top} has no tap")
    tap_loops = loops(tap)
    if not tap_loops:
        raise LayoutProblem(f"the tap of {top} holds no closed loop, so its ring is open")

    # Take the loop around every other tap as the guard ring; a base ring inside it is a device's own
    around = [loop for loop in tap_loops if (tap - db.Region(loop).hulls()).is_empty()]
    if len(around) != 1:
        raise LayoutProblem(f"no closed loop of the tap of {top} lies around all the rest of its tap, "
                            f"so its ring is open")
    ring = db.Region(around[0])
    li = region(layout, cell, "li")
    covering = [polygon for polygon in loops(li) if (ring - db.Region(polygon).hulls()).is_empty()]
    if len(covering) != 1 or not (ring - li).is_empty():
        raise LayoutProblem(f"the li of {top} does not close over its tap ring, so its ring is open")

    # Require an n+ ring to lie in one piece of n-well, a loop around it or a well that fills the tile
    if not (ring & region(layout, cell, "nsdm")).is_empty():
        wells = [polygon for polygon in region(layout, cell, "nwell").each()
                 if (ring - db.Region(polygon)).is_empty()]
        if len(wells) != 1:
            raise LayoutProblem(f"the n-well of {top} does not close around its n+ ring, so its ring is open")

    # Require every diffusion inside the ring
    diffusion = region(layout, cell, "diff")
    outside = diffusion - ring.hulls()
    if not outside.is_empty():
        raise LayoutProblem(f"{top} has diffusion outside its ring")
    return around[0], covering[0]


def resistance(tap_loop):
    """The li resistance in ohm between the middles of the ring's left and right sides: two halves
    of the loop in parallel, each half the centre line's length over the ring's width in squares."""
    outer, inner = tap_loop.bbox(), db.Polygon(list(tap_loop.each_point_hole(0))).bbox()
    width = (inner.left - outer.left + outer.right - inner.right) / 2
    centre = 2 * ((outer.width() + inner.width()) / 2 + (outer.height() + inner.height()) / 2)
    half = centre / 2 / width
    return LI_SHEET * half / 2


def check(folder, cells):
    """Print each tile's ring and its resistance; return the number that fail."""
    failed = 0
    for top in cells:
        try:
            tap_loop, _ = ring_of(flat_layout(folder, top), top)
        except LayoutProblem as error:
            failed += 1
            print(f"FAIL {top}: {error}")
            continue
        print(f"ok   {top}: one closed ring of tap under li, {resistance(tap_loop):.1f} ohm of li from side to side")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.checks.rings", description=__doc__)
    parser.add_argument("gds", help="folder of the GDS files")
    parser.add_argument("cells", nargs="+", help="tiles to check")
    args = parser.parse_args(argv)
    try:
        failed = check(args.gds, args.cells)
    except LayoutProblem as error:
        print(f"ring check: {error}", file=sys.stderr)
        return 1
    print(f"ring check: {len(args.cells) - failed} of {len(args.cells)} tiles pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
