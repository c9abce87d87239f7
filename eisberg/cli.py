"""Command line: build arrays, with every input checked before anything is written."""
import argparse
import sys
from pathlib import Path

from eisberg.compile.array import TAP_DISTANCE, compile_array, max_pitch, record
from eisberg.compile.runner import refuse, write_mag, write_views
from eisberg.primitives.bitcell import Frame, Sizes
from eisberg.tech import CORNERS, KIT, MAX_SHAPE, MIN_LENGTH, MIN_WIDTH, NFET, PFET, SUPPLY_RANGE, TEMPERATURE_RANGE


DEFAULT_PITCH = 16
STARTING = Sizes()


class InputError(ValueError):
    """An input outside its accepted range."""


def _shape(text):
    try:
        rows, columns = (int(part) for part in text.lower().split("x"))
    except ValueError:
        raise InputError(f"shape: '{text}' is not ROWSxCOLUMNS") from None
    return rows, columns


def check_inputs(args):
    """Raise InputError naming the input, its value and the accepted range, for the first bad input."""
    if args.kit != KIT:
        raise InputError(f"kit: '{args.kit}' is not known; the accepted kit is {KIT}")
    for what, model, (width, length) in (("pd", NFET, args.pd), ("ax", NFET, args.ax), ("pu", PFET, args.pu)):
        if width < MIN_WIDTH[model]:
            raise InputError(f"{what} width: {width} um is under the kit's minimum {MIN_WIDTH[model]} um for {model}")
        if length < MIN_LENGTH[model]:
            raise InputError(f"{what} length: {length} um is under the kit's minimum {MIN_LENGTH[model]} um for {model}")
        for value in (width, length):
            if abs(value * 200 - round(value * 200)) > 1e-6:
                raise InputError(f"{what} size: {value} um is off the 0.005 um grid")
    frame = Frame(Sizes.from_um(args.pd, args.ax, args.pu))
    for text in args.shape:
        rows, columns = _shape(text)
        for what, value in (("rows", rows), ("columns", columns)):
            if not 1 <= value <= MAX_SHAPE:
                raise InputError(f"shape {text}: {what} {value} is outside 1 to {MAX_SHAPE}")
        if args.pitch is not None:
            longest = max_pitch(frame, rows)
            why = (f"the row count of {text}" if longest == rows else
                   f"a longer pitch leaves diffusion {TAP_DISTANCE / 1000:g} um or more from a tap (LU.2, LU.3)")
            if not 1 <= args.pitch <= longest:
                raise InputError(f"tap pitch: {args.pitch} rows is outside 1 to {longest}; {why}")
    if args.vdd is not None and not SUPPLY_RANGE[0] <= args.vdd <= SUPPLY_RANGE[1]:
        raise InputError(f"supply: {args.vdd} V is outside {SUPPLY_RANGE[0]:.2f} to {SUPPLY_RANGE[1]:.2f} V")
    if args.temp is not None and not TEMPERATURE_RANGE[0] <= args.temp <= TEMPERATURE_RANGE[1]:
        raise InputError(f"temperature: {args.temp} C is outside {TEMPERATURE_RANGE[0]:g} to {TEMPERATURE_RANGE[1]:g} C")
    if args.corner is not None and args.corner not in CORNERS:
        raise InputError(f"corner: '{args.corner}' is not one of {', '.join(CORNERS)}")


def _size(text):
    try:
        width, length = (float(part) for part in text.split("/"))
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not W/L in um") from None
    return width, length


def parser():
    top = argparse.ArgumentParser(prog="eisberg", description=__doc__)
    top.add_argument("--kit", default=KIT)
    top.add_argument("--out", default="build", help="folder for gds/, spice/ and mag/")
    top.add_argument("--vdd", type=float, help="supply of the characterisation, V")
    top.add_argument("--temp", type=float, help="temperature of the characterisation, C")
    top.add_argument("--corner", help="process corner of the characterisation")
    top.add_argument("--pd", type=_size, default=STARTING.in_um("pd"), help="pull-down W/L, um")
    top.add_argument("--ax", type=_size, default=STARTING.in_um("ax"), help="access W/L, um")
    top.add_argument("--pu", type=_size, default=STARTING.in_um("pu"), help="pull-up W/L, um")
    top.add_argument("--pitch", type=int, help=f"tap pitch in rows (default {DEFAULT_PITCH}, or the row count if fewer)")
    top.add_argument("--mag", action="store_true", help="also write Magic views with scripts/gds2mag.tcl")
    top.add_argument("--labels", action="store_true",
                     help="label every storage node in the top cell with its name in the flattened schematic")
    top.add_argument("shape", nargs="+", help="ROWSxCOLUMNS, for example 16x16")
    return top


def build(args):
    """Write GDS and SPICE of each array, and Magic views when asked. Returns the top cells."""
    out = Path(args.out)
    sizes = Sizes.from_um(args.pd, args.ax, args.pu)
    tops = []
    for text in args.shape:
        rows, columns = _shape(text)
        pitch = args.pitch or min(DEFAULT_PITCH, rows)
        print(f"eisberg: compiling sram_{rows}x{columns}, tap pitch {pitch} rows")
        top = compile_array(rows, columns, pitch, sizes, storage_labels=args.labels)
        write_views([top], out, mag=False)
        (out / "records").mkdir(parents=True, exist_ok=True)
        (out / "records" / f"{top.name}.toml").write_text(record(top, rows, columns, pitch, sizes))
        tops.append(top)
    if args.mag:
        write_mag(tops, out)
    return tops


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        check_inputs(args)
    except InputError as error:
        return refuse(error)
    build(args)
    return 0


if __name__ == "__main__":
    sys.exit(main())
