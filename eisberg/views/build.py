"""Command line: write the LEF of each named cell, and the Verilog of the arrays and the DAC, from the placement model."""
import argparse
import re
import sys
import tomllib
from pathlib import Path

from eisberg.compile.array import compile_array
from eisberg.compile.dac import dac
from eisberg.primitives.analog import mirror_nfet, mirror_pfet, pair_nfet
from eisberg.primitives.bitcell import Sizes
from eisberg.primitives.decap import decap_mim
from eisberg.primitives.pnp import diode_pnp
from eisberg.primitives.resistors import res_string
from eisberg.views import lef, verilog

# The tiles at the sizes that make draws
TILES = {"pair_nfet": pair_nfet, "mirror_nfet": mirror_nfet, "mirror_pfet": mirror_pfet, "decap_mim": decap_mim,
         "diode_pnp": diode_pnp}
SIZE_FIELDS = ("pd_width", "pd_length", "ax_width", "ax_length", "pu_width", "pu_length")


class ViewError(Exception):
    """A cell whose model cannot be drawn again."""


def array_from_record(path):
    """An array drawn again from its compiler's record."""
    path = Path(path)
    if not path.is_file():
        raise ViewError(f"{path}: no record of the array; build it with make first")
    try:
        record = tomllib.loads(path.read_text())
        sizes = Sizes(*(int(record[field]) for field in SIZE_FIELDS))
        return compile_array(int(record["rows"]), int(record["columns"]), int(record["pitch"]), sizes)
    except (tomllib.TOMLDecodeError, KeyError, TypeError, ValueError) as error:
        raise ViewError(f"{path}: unreadable record: {error}") from None


def cell_of(name, records):
    """The placement model of a cell: an array from its record, the string and the DAC by their bits, a tile
    at its default sizes."""
    if re.fullmatch(r"sram_\d+x\d+", name):
        return array_from_record(Path(records) / f"{name}.toml")
    found = re.fullmatch(r"(res_string|dac)_(\d)b", name)
    if found:
        return (res_string if found.group(1) == "res_string" else dac)(int(found.group(2)))
    if name in TILES:
        return TILES[name]()
    raise ViewError(f"{name}: no such cell")


def main(argv=None):
    top = argparse.ArgumentParser(prog="eisberg.views.build", description=__doc__)
    top.add_argument("--out", default="build", help="folder for lef/ and verilog/, and the arrays' records/")
    top.add_argument("cells", nargs="+")
    args = top.parse_args(argv)
    out = Path(args.out)
    for name in args.cells:
        try:
            cell = cell_of(name, out / "records")
            if cell.name != name:
                raise ViewError(f"{name}: the record draws {cell.name}")
            written = [lef.write(cell, out / "lef")]
            if verilog.describes(cell):
                written.append(verilog.write(cell, out / "verilog"))
        except (ViewError, lef.AbstractError, verilog.ModelError) as error:
            print(f"eisberg.views: refused: {error}", file=sys.stderr)
            return 2
        print(f"eisberg.views: wrote {', '.join(str(path) for path in written)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
