"""The sign-off's leakage deck held against the sweep bench at the same corners and netlist.

The sign-off's deck holds the extracted sram_16x16 and dac_5b. The sweep bench (make leakage) holds
the array alone and writes the p-well table that the DAC bench reads. Both are run on the cells of
the sign-off's own run folder, and their VPW current and counted currents at 0 V and at -0.6 V
must agree.
"""
import argparse
import sys
from pathlib import Path

from eisberg.benches import leakage, leakage_dac
from eisberg.reports import agreement
from eisberg.reports.leakage_table import corners
from eisberg.reports.load_check import LIMITS, deck_corner
from eisberg.spice.readers import MeasureError, number

CORNERS = ("tt_27_1v80", "ff_125_1v98")
TOLERANCE = 0.05
BIASES = (0.0, leakage_dac.BIAS)
FIGURES = ("vpw_pa", "bias_pa", "reference_pa")


def signoff_figures(readings):
    """{figure: pA} of the sign-off deck's readings at its reference and bias points."""
    return {"vpw_pa": readings["bias"]["current"]["VPW"] * 1e12,
            "bias_pa": leakage_dac.counted(readings["bias"], "bias") * 1e12,
            "reference_pa": leakage_dac.counted(readings["reference"], "reference") * 1e12}


def sweep_figures(readings):
    """{figure: pA} of the sweep bench's readings at 0 V and at the sign-off's bias."""
    bias = readings[leakage_dac.BIAS]["current"]
    return {"vpw_pa": bias["VPW"] * 1e12, "bias_pa": leakage.counted(bias, leakage_dac.BIAS) * 1e12,
            "reference_pa": leakage.counted(readings[0.0]["current"], 0.0) * 1e12}


def header_of(run_deck):
    """The lines of a sign-off run's deck before it includes its cells, less the n-well diode's model,
    which the sweep bench includes itself."""
    lines = Path(run_deck).read_text(errors="replace").splitlines()
    if ".include cells.spice" not in lines:
        raise MeasureError(f"{run_deck}: the deck does not include cells.spice")
    head = lines[:lines.index(".include cells.spice")]
    return [line for line in head if leakage.NWELL_DIODE not in line]


def supply_of(header):
    """VDD in V from the header's '.param vdd=' line."""
    found = [line.split("=", 1)[1] for line in header if line.replace(" ", "").lower().startswith(".paramvdd=")]
    if len(found) != 1:
        raise MeasureError(f"the sign-off deck sets vdd {len(found)} times, not once")
    return number(found[0].strip(), "the header's vdd")


def second_bench(run, header, folder, gds):
    """The sweep bench's figures on the cells of the sign-off run folder run, with its deck's header lines."""
    run, folder = Path(run).resolve(), Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text("\n".join(header) + "\n")
    cells = run / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    readings = leakage.measure(folder / "header.spice", cells, leakage_dac.ARRAY, gds, supply_of(header), folder,
                               biases=BIASES)
    return sweep_figures(readings)


def compare(first, second, tolerance=TOLERANCE):
    """[(figure, sign-off, sweep, relative difference, within)] for each figure."""
    return agreement.compare(first, second, FIGURES, tolerance, ("the sign-off deck", "the sweep bench"), "current")


def compare_corner(spec, corner, limits, out, gds):
    """The rows of one corner of the sign-off run in spec."""
    run = Path(spec) / "leakage" / corner
    found = deck_corner(run / "run.sp", corners(limits))
    if found != corner:
        raise MeasureError(f"{run}: the run is of {found}, not {corner}")
    header = header_of(run / "run.sp")
    vdd = supply_of(header)
    rows, columns = leakage.shape_of(leakage_dac.ARRAY)
    readings = leakage_dac.read_output(run / leakage_dac.OUTPUT, leakage.storage_nodes(rows, columns), vdd)
    print(f"leakage compare: {corner}, running the sweep bench on the sign-off run's cells", flush=True)
    return compare(signoff_figures(readings), second_bench(run, header, Path(out) / corner, gds))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.leakage_compare", description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run, with leakage/CORNER")
    parser.add_argument("--corner", action="append", help=f"a corner to compare (default {', '.join(CORNERS)})")
    parser.add_argument("--limits", default=LIMITS, help="the limits file that names the corners")
    parser.add_argument("--gds", default="build/gds", help="the folder of the built GDS files, for the wells")
    parser.add_argument("--out", default="build/leakage-compare", help="the folder of the sweep bench's runs")
    args = parser.parse_args(argv)
    failed = False
    for corner in args.corner or CORNERS:
        try:
            rows = compare_corner(args.spec, corner, args.limits, args.out, args.gds)
        except MeasureError as error:
            print(f"leakage compare: {corner}: {error}")
            return 1
        for name, first, second, difference, within in rows:
            print(f"{'ok  ' if within else 'FAIL'} {corner} {name}: {first:.5g} by the sign-off deck, {second:.5g} "
                  f"by the sweep bench, {difference:+.1%}, tolerance {TOLERANCE:.0%}")
        failed = failed or not all(row[-1] for row in rows)
    print(f"leakage compare: {'fails' if failed else 'passes'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
