"""Picture of a block's layout from its GDS files, for doc/."""
import argparse
import sys
import tempfile
from pathlib import Path

import klayout.lay as lay

from eisberg.checks.blocks import LayoutProblem, flat_layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.picture", description=__doc__)
    parser.add_argument("folder", help="folder of the GDS files, one cell a file")
    parser.add_argument("block", help="top cell")
    parser.add_argument("--out", required=True, help="the PNG file to write")
    parser.add_argument("--width", type=int, default=420, help="width of the picture in pixels")
    args = parser.parse_args(argv)
    try:
        layout = flat_layout(args.folder, args.block)
    except LayoutProblem as error:
        print(f"picture: {error}", file=sys.stderr)
        return 1

    # Draw the flattened block at its own aspect ratio, every level shown
    box = layout.top_cell().dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    with tempfile.TemporaryDirectory() as folder:
        flat = Path(folder) / f"{args.block}.gds"
        layout.write(str(flat))
        view = lay.LayoutView()
        view.load_layout(str(flat), True)
        view.max_hier()
        view.zoom_fit()
        view.save_image(args.out, args.width, height)
    print(f"picture: wrote {args.out}, {args.width} by {height} pixels")
    return 0


if __name__ == "__main__":
    sys.exit(main())
