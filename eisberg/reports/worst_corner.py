"""The corner where a row's nominal value is least, from a sign-off run's values."""
import argparse
import sys

from eisberg.reports.leakage_table import corners
from eisberg.reports.margins import least
from eisberg.spice.readers import MeasureError
from eisberg.spice.values import read_values


def worst_corner(values, row, names):
    """The least nominal value of row, which must hold a value at every corner in names."""
    found = {value["corner"] for value in values if value["row"] == row and value["sample"] is None}
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"row {row} has no nominal value at {', '.join(missing)}")
    return least(values, row)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.worst_corner", description=__doc__)
    parser.add_argument("values", help="spec/values.csv of a sign-off run")
    parser.add_argument("row", help="the nominal row, for example read_snm")
    parser.add_argument("--limits", required=True, help="limits file whose corners the run must cover")
    args = parser.parse_args(argv)
    try:
        worst = worst_corner(read_values(args.values, {args.row}), args.row, corners(args.limits))
    except MeasureError as error:
        print(f"worst_corner: {error}", file=sys.stderr)
        return 1
    print(f"worst_corner: {args.row} is least at {worst['corner']} {worst['at']}, {worst['value']:g} {worst['unit']}",
          file=sys.stderr)
    print(worst["corner"])
    return 0


if __name__ == "__main__":
    sys.exit(main())
