"""The corner crossings: their corners for make, and doc/crossings.rst from their runs."""
import argparse
import sys
import tomllib
from pathlib import Path

from eisberg.spice.readers import MeasureError

LOCKED = "signoff/sram.limits.toml"
GROUPS = ("all", "hot", "passive")


def _load(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None


def crossings(config, locked=LOCKED):
    """The corners of config that the locked list leaves out, in the file's order."""
    names = {corner["name"] for corner in _load(locked).get("corner", [])}
    found = [corner for corner in _load(config).get("corner", []) if corner["name"] not in names]
    if not found:
        raise MeasureError(f"{config}: no corner outside {locked}")
    return found


def group(corners, name):
    """Every crossing, the hot ones (the highest temperature) or the passive ones (resistors and capacitors set)."""
    if name == "all":
        return corners
    if name == "hot":
        hottest = max(corner["temp"] for corner in corners)
        return [corner for corner in corners if corner["temp"] == hottest]
    if name == "passive":
        return [corner for corner in corners if "res" in corner or "cap" in corner]
    raise MeasureError(f"no group of corners '{name}': choose from {', '.join(GROUPS)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.crossings", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    listing = commands.add_parser("corners", help="print a group of crossings with commas between them")
    listing.add_argument("config", help="signoff/crossings.toml")
    listing.add_argument("group", choices=GROUPS)
    listing.add_argument("--locked", default=LOCKED, help="the limits file of the locked corners")
    args = parser.parse_args(argv)
    try:
        if args.command == "corners":
            print(",".join(corner["name"] for corner in group(crossings(args.config, args.locked), args.group)))
    except MeasureError as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
