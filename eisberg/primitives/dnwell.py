"""Deep n-well under a block, with the n-well ring on its edge."""
from eisberg.tech import RULES as R


def draw_dnwell(cell, dnwell, block, columns=()):
    """dnwell over the box dnwell, its n-well ring, and each n-well column of block reaching the ring.

    The ring reaches 0.4 um outside the dnwell and 1.03 um inside it. block is the box of the rows,
    and columns are the x ranges of n-well columns that end on its lower and upper edges.
    """
    x0, y0, x1, y1 = dnwell
    outer, inside = R["nwell_past_dnwell"], R["nwell_inside_dnwell"]
    cell.box("dnwell", x0, y0, x1, y1)

    # Draw the ring as four sides
    cell.box("nwell", x0 - outer, y0 - outer, x1 + outer, y0 + inside)
    cell.box("nwell", x0 - outer, y1 - inside, x1 + outer, y1 + outer)
    cell.box("nwell", x0 - outer, y0 + inside, x0 + inside, y1 - inside)
    cell.box("nwell", x1 - inside, y0 + inside, x1 + outer, y1 - inside)

    # Extend the n-well columns to the ring where it lies outside the block
    for left, right in columns:
        if y0 + inside < block[1]:
            cell.box("nwell", left, y0 + inside, right, block[1])
        if y1 - inside > block[3]:
            cell.box("nwell", left, block[3], right, y1 - inside)
