"""Command line: build the DAC's resistor string tile, with every input checked before anything is written."""
import argparse
import sys

from eisberg.compile.runner import refuse, write_views
from eisberg.primitives.resistors import DEFAULT_LENGTH, InputError, check, res_string


def parser(prog="eisberg.compile.strings", description=__doc__):
    """The options of a command that builds one string-based cell."""
    top = argparse.ArgumentParser(prog=prog, description=description)
    top.add_argument("--out", default="build", help="folder for gds/, spice/ and mag/")
    top.add_argument("--bits", type=int, default=5, help="resolution of the DAC, 4 to 6")
    top.add_argument("--length", type=float, default=DEFAULT_LENGTH / 1000, help="body length of one segment, um")
    top.add_argument("--mag", action="store_true", help="also write Magic views with scripts/gds2mag.tcl")
    return top


def build(argv, top, draw, describe):
    """Check the resolution and segment length, then draw the cell and write its views.

    draw(bits, length) gives the cell, and describe(cell, bits, length) the line printed before it is written.
    """
    args = top.parse_args(argv)
    length = int(round(args.length * 1000))
    try:
        if abs(args.length * 1000 - length) > 1e-6:
            raise InputError(f"segment length: {args.length} um is off the 0.001 um grid")
        check(args.bits, length)
    except InputError as error:
        return refuse(error)
    cell = draw(args.bits, length)
    print(f"eisberg: {describe(cell, args.bits, length)}")
    write_views([cell], args.out, args.mag)
    return 0


def main(argv=None):
    def describe(cell, bits, length):
        segments = sum(1 for instance in cell.instances if instance.cell.resistors)
        return f"drawing {cell.name}, {segments} segments of {length / 1000:g} um"
    return build(argv, parser(), res_string, describe)


if __name__ == "__main__":
    sys.exit(main())
