"""Command line: build the analog tiles, with every input checked before anything is written."""
import argparse
import sys
from pathlib import Path

from eisberg import gds, netlist
from eisberg.cli import write_mag
from eisberg.primitives.analog import InputError, guard_ring_tile, mirror_nfet, pair_nfet


def parser():
    top = argparse.ArgumentParser(prog="eisberg.tiles", description=__doc__)
    top.add_argument("--out", default="build", help="folder for gds/, spice/ and mag/")
    top.add_argument("--mag", action="store_true", help="also write Magic views with scripts/gds2mag.tcl")
    tiles = top.add_subparsers(dest="tile", required=True)
    for kind in ("p", "n"):
        ring = tiles.add_parser(f"guard_ring_{kind}", help=f"a closed {kind}+ ring on li")
        ring.add_argument("--width", type=float, default=5.0, help="inner width, um")
        ring.add_argument("--height", type=float, default=5.0, help="inner height, um")
    pair = tiles.add_parser("pair_nfet", help="two nfet_01v8 in ABBA inside a p+ ring")
    mirror = tiles.add_parser("mirror_nfet", help="an nfet_01v8 mirror 1:N inside a p+ ring")
    for command, length in ((pair, 1.0), (mirror, 2.0)):
        command.add_argument("--width", type=float, default=2.0, help="finger width, um")
        command.add_argument("--length", type=float, default=length, help="finger length, um")
    pair.add_argument("--fingers", type=int, default=4, help="fingers per device, 4 to 16 in steps of 4")
    mirror.add_argument("--ratio", type=int, default=2, help="N of the ratio 1:N, 1 to 4")
    return top


def draw(args):
    if args.tile.startswith("guard_ring_"):
        return guard_ring_tile(args.tile[-1], args.width, args.height)
    if args.tile == "pair_nfet":
        return pair_nfet(args.width, args.length, args.fingers)
    return mirror_nfet(args.width, args.length, args.ratio)


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        cell = draw(args)
    except InputError as error:
        print(f"eisberg: refused: {error}; nothing was written", file=sys.stderr)
        return 2
    out = Path(args.out)
    print(f"eisberg: drawing {cell.name}, {len(cell.devices)} devices, {cell.width / 1000:g} x {cell.height / 1000:g} um")
    gds.write(cell, out / "gds")
    netlist.write(cell, out / "spice")
    if args.mag:
        write_mag([cell], out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
