"""Second simulation of the wake-up bench: the array's p-well charge under an ideal step, then dac_5b alone into it.

The first deck replaces dac_5b in the sign-off run's own deck by an ideal source that steps VPW from 0 V
to VNEG, and gives the charge that the p-well takes and the charge that the array's other sources draw.
The second keeps dac_5b and its wells, and loads OUT with a capacitor that holds the p-well's charge at
VNEG and with the array's p-well current from the table that the DAC bench reads. Its settling time and
charges, with the array's, are compared with the bench's figures of the same run.
"""
import argparse
import sys
from pathlib import Path

import numpy as np

from eisberg.benches.dac_bench import LOAD_TABLE, load_source
from eisberg.benches.dac_linearity import read_load
from eisberg.benches.dac_points import VNEG
from eisberg.benches.wakeup import LSB, START, STEP_NS, STEPS, excess_charges, transition
from eisberg.reports import agreement
from eisberg.reports.leakage_table import corners
from eisberg.reports.load_check import LIMITS, deck_corner
from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError, printed_figures, read_table

CORNER = "ff_125_1v62"
TOLERANCE = 0.10
FIGURES = ("time_ns", "charge_pc", "vneg_charge_pc")

# The array's elements and storage-node settings in the bench's deck, which the DAC's deck leaves out
ARRAY_LINES = ("Xdut ", "Vvdd ", "Vvss ", "Vwl ", "Vbl ", "Vblb ", "Vvnw ", "Vdnwell ", "Xdnwell ", "Vpwell ", "Epwell ",
               "Xpwell ", "Fpwell ", "Vnwell ", "Dnwell ", ".nodeset ")
ARRAY_SOURCES = {"VPW": "vvpw", "VDD": "vvdd", "BL": "vbl", "BLB": "vblb", "VNW": "vvnw"}
DAC_SOURCES = {"DACVDD": "vdacvdd", "VNEG": "vvneg", "DACPWELL": "vdacpwell", "DACNWELL": "vdacnwell"}


def _elements(text):
    """The deck's lines before its control block; a deck without one is refused."""
    lines = text.splitlines()
    if ".control" not in lines:
        raise MeasureError("the bench's deck has no .control block")
    return lines[:lines.index(".control")]


def _control(vectors, waves):
    """The same fixed-step transient as the bench's, with the code stepped after START steps."""
    return [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "alter vcode dc = 0",
            f"tran {STEP_NS}n {STEPS * STEP_NS}n 0 {STEP_NS}n", f"linearize {vectors}", f"wrdata {waves} {vectors}",
            ".endc", ".end"]


def array_deck(text):
    """The bench's deck with dac_5b replaced by an ideal step of VPW to VNEG at the bench's code step."""
    lines = _elements(text)
    dac = [index for index, line in enumerate(lines) if line.startswith("Xdac ")]
    if len(dac) != 1:
        raise MeasureError(f"the bench's deck holds {len(dac)} instances of the DAC, not 1")
    lines[dac[0]] = f"Vvpw VPW 0 pwl(0 0 {START * STEP_NS}n 0 {(START + 1) * STEP_NS}n {VNEG:g})"
    vectors = "v(VPW) " + " ".join(f"i({source})" for source in ARRAY_SOURCES.values())
    return "\n".join(lines + _control(vectors, "array.txt")) + "\n"


def dac_deck(text, capacitance, volts, amps):
    """The bench's deck without the array: dac_5b drives a capacitor and the array's p-well current table."""
    lines = [line for line in _elements(text) if not line.startswith(ARRAY_LINES)]
    if not any(line.startswith("Xdac ") for line in lines):
        raise MeasureError("the bench's deck holds no instance of the DAC")
    lines += ["* The array as a lumped load: its p-well charge at VNEG, and its p-well current", *ngspice.SHUNT,
              f"Cload VPW 0 {capacitance:.6e}", load_source(volts, amps, "VPW", switch="")]
    vectors = "v(VPW) " + " ".join(f"i({source})" for source in DAC_SOURCES.values())
    return "\n".join(lines + _control(vectors, "dac.txt")) + "\n"


def waves(path, sources):
    """(times, VPW, {name: current}) from a deck's wrdata table."""
    table = np.array(read_table(path, ["v(vpw)", *(f"i({source})" for source in sources.values())]))
    return table[:, 0], table[:, 1], {name: table[:, index + 2] for index, name in enumerate(sources)}


def second_simulation(run, folder, volts, amps):
    """{time_ns, charge_pc, vneg_charge_pc, capacitance_pf} of the two decks, run in folder."""
    run, folder = Path(run).resolve(), Path(folder)

    # Read the run's cells from its own folder, as its deck names them relative to it
    cells = run / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: no such file")
    text = (run / "run.sp").read_text(errors="replace")
    if ".include cells.spice" not in text.splitlines():
        raise MeasureError(f"{run / 'run.sp'}: the deck does not include cells.spice")
    text = text.replace(".include cells.spice\n", f".include {cells}\n")

    # Take the p-well's charge and the array's own from an ideal step
    print("wakeup compare: stepping the array's VPW with an ideal source", flush=True)
    ngspice.run(folder, "array.sp", array_deck(text), "array.out")
    times, _, currents = waves(folder / "array.txt", ARRAY_SOURCES)
    charges = excess_charges(times, currents, {name: column[-1] for name, column in currents.items()})
    capacitance = charges.pop("VPW") / abs(VNEG)
    if capacitance <= 0:
        raise MeasureError(f"the p-well took {capacitance * abs(VNEG):g} C under the step, not a positive charge")

    # Step dac_5b alone into the lumped array
    print(f"wakeup compare: stepping dac_5b alone into {capacitance * 1e12:.4f} pF", flush=True)
    ngspice.run(folder, "dac.sp", dac_deck(text, capacitance, volts, amps), "dac.out")
    times, vpw, currents = waves(folder / "dac.txt", DAC_SOURCES)
    finals = {name: column[-1] for name, column in currents.items()}
    settle, dac_charge, vneg_charge = transition(times, vpw, currents, {"end": {"VPW": vpw[-1], "current": finals}})
    return {"time_ns": settle * 1e9, "charge_pc": (dac_charge + sum(charges.values())) * 1e12,
            "vneg_charge_pc": vneg_charge * 1e12, "capacitance_pf": capacitance * 1e12}


def compare(bench, second, tolerance=TOLERANCE):
    """[(figure, bench, second, relative difference, within)] for the time and both charges."""
    return agreement.compare(bench, second, FIGURES, tolerance, ("the bench", "the second simulation"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.wakeup_compare", description=__doc__)
    parser.add_argument("spec", help="the spec folder of a sign-off run, with wakeup/CORNER")
    parser.add_argument("--corner", default=CORNER)
    parser.add_argument("--limits", default=LIMITS, help="the limits file that names the corners")
    parser.add_argument("--table", default=LOAD_TABLE, help="the p-well current table of the array")
    parser.add_argument("--out", default="build/wakeup-compare", help="the folder of the two decks' runs")
    args = parser.parse_args(argv)
    run = Path(args.spec) / "wakeup" / args.corner
    try:
        found = deck_corner(run / "run.sp", corners(args.limits))
        if found != args.corner:
            raise MeasureError(f"{run}: the run is of {found}, not {args.corner}")
        bench = printed_figures(run / "post.log")
        volts, amps = read_load(args.table, args.corner)
        rows = compare(bench, second_simulation(run, args.out, volts, amps))
    except MeasureError as error:
        print(f"wakeup compare: {error}")
        return 1
    for name, first, second, difference, within in rows:
        print(f"{'ok  ' if within else 'FAIL'} {name}: {first:.4g} by the bench, {second:.4g} by the second simulation, "
              f"{difference:+.1%}, tolerance {TOLERANCE:.0%}")
    failed = not all(row[-1] for row in rows)
    print(f"wakeup compare: {args.corner}, half an LSB is {LSB / 2 * 1e3:.2f} mV, {'fails' if failed else 'passes'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
