"""The DAC loaded by the extracted array against the DAC loaded by the p-well current table."""
import argparse
import re
import sys
from pathlib import Path

from eisberg.reports.dac_table import read_codes
from eisberg.reports.leakage_table import corners
from eisberg.spice.readers import MeasureError, printed_figures

# The corners where the leakage deck drives VPW from the DAC, both at 125 C
CORNERS = ("ff_125_1v62", "ff_125_1v98")
CODES = (0, 16, 31)
LIMITS = "signoff/sram.limits.toml"

# The first line that signoff writes into a deck bench's run.sp
DECK_CORNER = re.compile(r"^\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C(?:, res (\w+), cap (\w+))?\s*$")

# The array's p-well diode takes its current from a source that follows VPW in the leakage deck,
# so there the DAC carries the cells' current alone, about 0.35 mV less shift at code 16 than the
# table's, which holds the diode too. The load moves OUT at code 16 by about 4 mV at ff and 125 C, so
# a table read at 27 C misses by about 4 mV and one with its current's sign swapped by about 8 mV.
TOLERANCE_MV = 1.0


def array_outputs(path):
    """{code: OUT in mV} from the post script's printed figures of one leakage run."""
    figures = printed_figures(path)
    found = {code: figures[f"out_code{code}_mv"] for code in CODES if f"out_code{code}_mv" in figures}
    missing = [code for code in CODES if code not in found]
    if missing:
        raise MeasureError(f"{path}: no OUT at code {', '.join(map(str, missing))}")
    return found


def deck_corner(path, known):
    """The name of the corner of known whose process, supply, temperature, resistors and capacitors the
    first line of a deck bench's run.sp gives; temperature alone does not tell two corners apart."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    match = DECK_CORNER.match(lines[0]) if lines else None
    if not match:
        raise MeasureError(f"{path}: the first line names no corner")
    process, vdd, temp, res, cap = match.groups()
    found = [name for name, entry in known.items()
             if (entry["process"], float(entry["vdd"]), float(entry["temp"]), entry.get("res"),
                 entry.get("cap")) == (process, float(vdd), float(temp), res, cap)]
    if len(found) != 1:
        raise MeasureError(f"{path}: '{lines[0]}' is {len(found)} corners of the limits, not one")
    return found[0]


def command_corner(path):
    """The corner's name from the first line of the header that signoff writes for a command bench."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not re.fullmatch(r"\* \w+", lines[0].strip()):
        raise MeasureError(f"{path}: the first line names no corner")
    return lines[0].strip()[2:]


def runs_of(spec, corner, known):
    """The leakage run and the DAC run of one corner, each refused unless it ran at that corner by name."""
    spec = Path(spec)
    leakage, dac = spec / "leakage" / corner, spec / "dac" / corner
    for found, folder in ((deck_corner(leakage / "run.sp", known), leakage),
                          (command_corner(dac / "header.spice"), dac)):
        if found != corner:
            raise MeasureError(f"{folder}: the run is of {found}, not {corner}")
    return array_outputs(leakage / "post.log"), read_codes(dac / "codes.csv")


def compare(array, table):
    """[(code, array mV, table mV, difference mV)] at every code of the comparison."""
    rows = {int(row["code"]): row["transistor_v"] * 1e3 for row in table}
    missing = [code for code in CODES if code not in rows]
    if missing:
        raise MeasureError(f"the DAC bench gives no output at code {', '.join(map(str, missing))}")
    return [(code, array[code], rows[code], array[code] - rows[code]) for code in CODES]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.load_check", description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run, with leakage/ and dac/ runs")
    parser.add_argument("--corner", nargs="+", default=CORNERS, help="the corners to compare")
    parser.add_argument("--limits", default=LIMITS, help="the limits file that names the corners")
    args = parser.parse_args(argv)
    failed = 0
    for corner in args.corner:
        try:
            lines = compare(*runs_of(args.spec, corner, corners(args.limits)))
        except MeasureError as error:
            print(f"load check: {error}")
            return 1
        for code, array, table, difference in lines:
            state = "ok  " if abs(difference) <= TOLERANCE_MV else "FAIL"
            failed += state == "FAIL"
            print(f"{state} {corner} code {code}: {array:.3f} mV loaded by the array, {table:.3f} mV by the table, "
                  f"{difference:+.3f} mV apart, tolerance {TOLERANCE_MV:g} mV")
    print(f"load check: dac_5b at {', '.join(args.corner)}, {'fails' if failed else 'passes'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
