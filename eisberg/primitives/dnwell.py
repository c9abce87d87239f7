"""Deep n-well under a block, with the n-well ring on its edge."""
from eisberg.tech import RULES as R

MARGIN = 1300


def draw_dnwell(cell, x0, y0, x1, y1, columns=()):
    """dnwell over the box grown by MARGIN, its n-well ring, and each n-well column reaching the ring.

    The ring reaches 0.4 um outside the dnwell and 1.03 um inside it. columns are the x ranges of
    n-well columns that end on the box's lower and upper edges.
    """
    outer, inner = MARGIN + R["nwell_past_dnwell"], MARGIN - R["nwell_inside_dnwell"]
    cell.box("dnwell", x0 - MARGIN, y0 - MARGIN, x1 + MARGIN, y1 + MARGIN)

    # Draw the ring as four sides
    cell.box("nwell", x0 - outer, y0 - outer, x1 + outer, y0 - inner)
    cell.box("nwell", x0 - outer, y1 + inner, x1 + outer, y1 + outer)
    cell.box("nwell", x0 - outer, y0 - inner, x0 - inner, y1 + inner)
    cell.box("nwell", x1 + inner, y0 - inner, x1 + outer, y1 + inner)

    # Extend the n-well columns to the ring
    for left, right in columns:
        cell.box("nwell", left, y0 - inner, right, y0)
        cell.box("nwell", left, y1, right, y1 + inner)
