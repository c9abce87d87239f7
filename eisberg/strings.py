"""Command line: build the DAC's resistor string tile, with every input checked before anything is written."""
import argparse
import sys
from pathlib import Path

from eisberg import gds, netlist
from eisberg.cli import write_mag
from eisberg.primitives.resistors import DEFAULT_LENGTH, InputError, check, res_string


def parser():
    top = argparse.ArgumentParser(prog="eisberg.strings", description=__doc__)
    top.add_argument("--out", default="build", help="folder for gds/, spice/ and mag/")
    top.add_argument("--bits", type=int, default=5, help="resolution of the DAC, 4 to 6")
    top.add_argument("--length", type=float, default=DEFAULT_LENGTH / 1000, help="body length of one segment, um")
    top.add_argument("--mag", action="store_true", help="also write Magic views with scripts/gds2mag.tcl")
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    length = int(round(args.length * 1000))
    try:
        if abs(args.length * 1000 - length) > 1e-6:
            raise InputError(f"segment length: {args.length} um is off the 0.001 um grid")
        check(args.bits, length)
    except InputError as error:
        print(f"eisberg: refused: {error}; nothing was written", file=sys.stderr)
        return 2
    out = Path(args.out)
    cell = res_string(args.bits, length)
    segments = sum(1 for instance in cell.instances if instance.cell.resistors)
    print(f"eisberg: drawing {cell.name}, {segments} segments of {length / 1000:g} um")
    gds.write(cell, out / "gds")
    netlist.write(cell, out / "spice")
    if args.mag:
        write_mag([cell], out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
