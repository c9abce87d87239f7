"""Tap check: no run of rows between tap strips exceeds the compiled pitch, and every diffusion lies near a tap."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

from eisberg.checks.blocks import LayoutProblem, flat_layout, print_outcome, region
from eisberg.tech import LABELS

TAP_DISTANCE = 15000
STEP = 5
WORD_LINE = re.compile(r"WL\d+")


def read_pitch(records, block):
    """The tap pitch in rows from the compiler's record of the block."""
    path = Path(records) / f"{block}.toml"
    if not path.is_file():
        raise LayoutProblem(f"{path}: no such file; the compiler writes it beside the views")
    try:
        pitch = tomllib.loads(path.read_text())["pitch"]
    except (tomllib.TOMLDecodeError, KeyError) as error:
        raise LayoutProblem(f"{path}: no pitch in the record ({error})") from None
    if not isinstance(pitch, int) or pitch < 1:
        raise LayoutProblem(f"{path}: pitch {pitch!r} is not a row count")
    return pitch


def strips(taps):
    """(low, high) y of each tap strip, from the merged tap diffusion, bottom up."""
    bands = []
    for box in sorted((piece.bbox() for piece in taps.each()), key=lambda box: box.bottom):
        if bands and box.bottom <= bands[-1][1]:
            bands[-1] = (bands[-1][0], max(bands[-1][1], box.top))
        else:
            bands.append((box.bottom, box.top))
    return bands


def word_lines(layout, cell):
    """y of every word-line label in the top cell, one for each active row."""
    index = layout.find_layer(*LABELS["met1"])
    if index is None:
        return []
    return sorted(shape.text.trans.disp.y for shape in cell.shapes(index).each()
                  if shape.is_text() and WORD_LINE.fullmatch(shape.text.string))


def runs(bands, rows, bottom, top):
    """(count, low, high) of the active rows in each gap between strips and between a strip and the block's ends."""
    edges = [bottom] + [y for band in bands for y in band] + [top]
    gaps = [(edges[index], edges[index + 1]) for index in range(0, len(edges), 2)]
    return [(sum(low < y < high for y in rows), low, high) for low, high in gaps if high > low]


def farthest(diffusion, taps, limit):
    """The least distance that every diffusion lies within, to STEP, and a place it is reached, or None for no diffusion.

    The distance is the larger of the x and y separations. Searching stops past twice the limit.
    """
    if diffusion.is_empty():
        return None
    if taps.is_empty():
        return float("inf"), diffusion.bbox().center()
    low, high = 0, 2 * limit
    if not (diffusion - taps.sized(high)).is_empty():
        return float("inf"), (diffusion - taps.sized(high)).bbox().center()
    while high - low > STEP:
        middle = (low + high) // 2 // STEP * STEP
        if (diffusion - taps.sized(middle)).is_empty():
            high = middle
        else:
            low = middle
    return high, (diffusion - taps.sized(low)).bbox().center()


def check_layout(layout, top, pitch, limit=TAP_DISTANCE):
    """The problems of one block, as printable lines; an empty list passes."""
    cell = layout.cell(top)
    if cell is None:
        raise LayoutProblem(f"no cell {top}")
    unit = layout.dbu
    tap, diff = region(layout, cell, "tap"), region(layout, cell, "diff")
    nsdm, psdm = region(layout, cell, "nsdm"), region(layout, cell, "psdm")
    dnwell, nwell = region(layout, cell, "dnwell"), region(layout, cell, "nwell")
    ptaps, ntaps = tap & psdm, tap & nsdm
    if ptaps.is_empty() or ntaps.is_empty():
        raise LayoutProblem(f"{top} has no {'p+' if ptaps.is_empty() else 'n+'} tap")
    problems, report = [], []

    # Count the active rows of each run between strips
    box = cell.bbox()
    found = runs(strips(tap), word_lines(layout, cell), box.bottom, box.top)
    if not any(count for count, _, _ in found):
        raise LayoutProblem(f"{top} has no word-line label to count its rows by")
    count, low, high = max(found, key=lambda run: run[0])
    line = f"longest run {count} rows, y {low * unit:.3f} to {high * unit:.3f} um, against a pitch of {pitch}"
    (problems if count > pitch else report).append(line)

    # Measure the farthest diffusion from a tap of its own well
    pwell = dnwell - nwell
    for name, diffusion, taps in (("n diffusion in the p-well", diff & nsdm & pwell, ptaps),
                                  ("p diffusion", diff & psdm, ntaps)):
        result = farthest(diffusion, taps, limit)
        if result is None:
            continue
        distance, place = result
        text = "over twice the limit" if distance == float("inf") else f"{distance * unit:.3f} um"
        line = (f"farthest {name} {text} from a tap at ({place.x * unit:.3f}, {place.y * unit:.3f}) um, "
                f"against {limit * unit:g} um")
        (problems if distance > limit else report).append(line)
    return problems, report


def check_block(gds_folder, block, pitch=None, records=None):
    """Check one block and print its figures; return 1 when it fails or cannot be read."""
    try:
        pitch = pitch if pitch is not None else read_pitch(records, block)
        problems, report = check_layout(flat_layout(gds_folder, block), block, pitch)
    except LayoutProblem as error:
        print(f"FAIL {block}: {error}")
        return 1
    return print_outcome("tap check", block, problems, report)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.checks.taps", description=__doc__)
    parser.add_argument("folder", help="folder of the GDS files, one cell a file")
    parser.add_argument("blocks", nargs="+", help="arrays to check")
    parser.add_argument("--records", help="folder of the compiler's records, which give each block's pitch")
    parser.add_argument("--pitch", type=int, help="check every block against this pitch instead")
    args = parser.parse_args(argv)
    if args.pitch is None and args.records is None:
        parser.error("give --records or --pitch")
    failed = sum(check_block(args.folder, block, args.pitch, args.records) for block in args.blocks)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
