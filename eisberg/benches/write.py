"""Write margin from a word-line sweep of a cell that starts holding Q high."""
import os
import sys
from pathlib import Path

from eisberg.spice.readers import MeasureError, read_table

COLUMNS = ["wl0)", "vdd)", "q)", "qb)"]


def margin(rows):
    """VDD less the word-line voltage where Q first falls below QB, in volts.

    rows hold (WL, VDD, Q, QB) in sweep order. The cell must hold Q above QB at the first point
    and below it at the last, or the sweep did not write the cell from a known state.
    """
    first, last = rows[0], rows[-1]
    if first[2] <= first[3]:
        raise MeasureError(f"Q is not above QB at the first point (WL {first[0]:.4g} V): "
                           "the cell did not start holding Q high")
    if last[2] >= last[3]:
        raise MeasureError(f"Q is not below QB at the last point (WL {last[0]:.4g} V): the cell never flipped")
    if last[0] <= first[0]:
        raise MeasureError("the word line does not rise along the sweep")

    # Interpolate the first crossing of Q - QB
    index = next(index for index, row in enumerate(rows) if row[2] < row[3])
    before, after = rows[index - 1], rows[index]
    gap_before, gap_after = before[2] - before[3], after[2] - after[3]
    wl = before[0] + gap_before / (gap_before - gap_after) * (after[0] - before[0])
    return after[1] - wl


def main(argv=None):
    """Print the write margin from write_wl.txt in $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        print("usage: python3 -m eisberg.benches.write", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        rows = [row[1:] for row in read_table(folder / "write_wl.txt", COLUMNS)]
        value = margin(rows)
    except MeasureError as error:
        print(f"write: {error}", file=sys.stderr)
        return 1
    print(f"margin_mv = {value * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
