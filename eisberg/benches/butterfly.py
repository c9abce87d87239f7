"""Static noise margin from the butterfly curves of a 6T cell.

Each half of the cell gives one curve in the (Q, QB) plane: QB against a forced Q, and Q against
a forced QB. The largest square in each lobe has its diagonal on a line Q - QB = c, so its side is
the Q distance between the two curves along that line (Seevinck's rotated-axis form). The margin
is the side of the square in the smaller lobe.
"""
import os
import sys
from bisect import bisect_left
from pathlib import Path

from eisberg.spice.readers import MeasureError, read_table


def _diagonal(curve, name):
    """(c, q) pairs of a curve, ordered by c = q - qb, which must change strictly along it."""
    points = [(q - qb, q) for q, qb in curve]
    if points[0][0] > points[-1][0]:
        points.reverse()
    for (c0, _), (c1, _) in zip(points, points[1:]):
        if c1 <= c0:
            raise MeasureError(f"{name} is not monotonic: an inverter curve must fall throughout")
    return points


def _q_at(points, c):
    """Q of the polyline where Q - QB = c, interpolated linearly."""
    index = bisect_left([point[0] for point in points], c)
    if index == 0:
        return points[0][1]
    if index == len(points):
        return points[-1][1]
    (c0, q0), (c1, q1) = points[index - 1], points[index]
    return q0 + (q1 - q0) * (c - c0) / (c1 - c0)


def lobes(forced_q, forced_qb):
    """Sides of the largest square in each lobe, in volts.

    forced_q holds (Q, QB) points with Q forced, forced_qb those with QB forced. The first side is
    that of the lobe where the cell holds Q high, the second that where it holds Q low. In the
    Q-low lobe the curve with Q forced lies at higher Q along each diagonal, in the Q-high lobe
    the curve with QB forced does.
    """
    first = _diagonal(forced_q, "the curve with Q forced")
    second = _diagonal(forced_qb, "the curve with QB forced")

    # Compare on every break point of the common range
    low = max(first[0][0], second[0][0])
    high = min(first[-1][0], second[-1][0])
    grid = sorted({c for c, _ in first + second if low <= c <= high})
    if len(grid) < 2:
        raise MeasureError("the curves share no range along the diagonal")
    gaps = [_q_at(first, c) - _q_at(second, c) for c in grid]

    # Find both lobes
    high_side, low_side = -min(gaps), max(gaps)
    if high_side <= 0 or low_side <= 0:
        raise MeasureError("the curves do not cross, so the butterfly has no two lobes")
    return high_side, low_side


def snm(forced_q, forced_qb):
    """The static noise margin in volts: the side of the square in the smaller lobe."""
    return min(lobes(forced_q, forced_qb))


def main(argv=None):
    """Print BENCH's margin from BENCH_q.txt and BENCH_qb.txt in $SIGNOFF_DIR."""
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m eisberg.benches.butterfly BENCH", file=sys.stderr)
        return 2
    bench = argv[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        forced_q = [row[1:] for row in read_table(folder / f"{bench}_q.txt", ["q)", "qb)"])]
        forced_qb = [row[1:] for row in read_table(folder / f"{bench}_qb.txt", ["q)", "qb)"])]
        high_side, low_side = lobes(forced_q, forced_qb)
    except MeasureError as error:
        print(f"butterfly: {error}", file=sys.stderr)
        return 1
    print(f"lobes: {high_side * 1000:.1f} mV with Q high, {low_side * 1000:.1f} mV with Q low")
    print(f"snm_mv = {min(high_side, low_side) * 1000:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
