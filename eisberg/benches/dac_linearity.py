"""Linearity of the DAC's resistor string and of the whole loaded DAC path, from the resistance of each element."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from eisberg.benches.cell_leakage import subcircuit_ports
from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError, number, require_signoff

OUTPUT = "string.out"
DECK = "string.sp"
LINE = re.compile(r"^string (tap|current) (\S+)(?: +(\S+))?\s*$")
FULL_SCALE = 1.0

# The DAC rows' bound on INL and DNL
LIMIT_LSB = 0.5


def linearity(resistances, units=None):
    """Tap fractions of full scale, end-point INL and DNL in LSB, from the resistance of each unit, in order.

    Returns (fractions, inl, dnl) as numpy arrays: fractions and inl at the units + 1 taps from the
    low end, dnl for each unit.
    """
    values = np.asarray(resistances, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError("no unit resistance")
    if units is not None and values.size != units:
        raise MeasureError(f"{values.size} unit resistances, the string has {units}")
    check_resistances(values, "unit")
    if values.sum() <= 0:
        raise MeasureError("the units add up to 0 ohm, so the string has no full scale")
    count = values.size
    fractions = np.concatenate(([0.0], np.cumsum(values))) / values.sum()
    inl = fractions * count - np.arange(count + 1)
    dnl = values / values.sum() * count - 1
    return fractions, inl, dnl


def check_resistances(values, what):
    """Refuse a non-finite or negative resistance. A resistance of 0 ohm is a measured value: a short."""
    values = np.atleast_1d(np.asarray(values, dtype=float))
    bad = np.flatnonzero(~np.isfinite(values) | (values < 0))
    if bad.size:
        raise MeasureError(f"{what} {int(bad[0])} has a resistance of {values[bad[0]]:g} ohm, which no element can have")


def read_load(path, corner):
    """The array's p-well current against VPW at one corner, from a table that make leakage writes.

    Returns (volts ascending, amps). The table's header must name the commit of its run.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or not re.search(r"\bon commit [0-9a-f]{7,40}\b", lines[0]):
        raise MeasureError(f"{path}: the header names no commit of the run that wrote the table")
    points = {}
    for index, line in enumerate(lines[1:], start=2):
        if not line.strip() or line.startswith("#") or line.startswith("corner,"):
            continue
        where = f"{path}, line {index}"
        fields = line.split(",")
        if len(fields) != 3:
            raise MeasureError(f"{where}: cannot read '{line}'")
        if fields[0] != corner:
            continue
        volts, nanoamps = number(fields[1], where), number(fields[2], where)
        if volts in points:
            raise MeasureError(f"{where}: VPW {volts:g} V is given twice at {corner}")
        points[volts] = nanoamps * 1e-9
    if len(points) < 2:
        raise MeasureError(f"{path}: no p-well current at {corner}")
    volts = np.array(sorted(points))
    return volts, np.array([points[value] for value in volts])


def path_outputs(units, low, high, tree, load, vneg, iterations=40):
    """Loaded output of every code in V, from every series element of the path from ground to VNEG.

    units are the string's unit resistances from the ground end, low and high the on-resistance of
    the ground-end and the VNEG-end enable, and tree the on-resistance of the tree's path at each
    code. load is (volts, amps) of the current that the array drives into OUT. Code 0 opens the
    VNEG end and the last code the ground end, so each draws no string current.
    """
    units = np.asarray(units, dtype=float)
    tree = np.asarray(tree, dtype=float)
    check_resistances(units, "unit")
    check_resistances(tree, "tree path at code")
    check_resistances([low, high], "enable")
    count = units.size
    if tree.size != count + 1:
        raise MeasureError(f"{tree.size} tree paths for {count + 1} codes")
    volts, amps = (np.asarray(part, dtype=float) for part in load)
    if volts.size < 2 or volts.size != amps.size or not np.all(np.isfinite(volts)) or not np.all(np.isfinite(amps)):
        raise MeasureError("the p-well load needs two or more finite points")

    # Resistance from each tap down to ground and up to VNEG, through the enables
    below = low + np.concatenate(([0.0], np.cumsum(units)))
    above = high + units.sum() - np.concatenate(([0.0], np.cumsum(units)))
    outputs = np.empty(count + 1)
    for code in range(count + 1):
        if code == 0:
            unloaded, thevenin = 0.0, low
        elif code == count:
            unloaded, thevenin = vneg, high
        else:
            unloaded = vneg * below[code] / (below[code] + above[code])
            thevenin = below[code] * above[code] / (below[code] + above[code])

        # Solve the load's current and the output together, a fixed number of times
        output = unloaded
        for _ in range(iterations):
            current = float(np.interp(output, volts, amps))
            settled = unloaded + current * (thevenin + tree[code])
            change, output = abs(settled - output), settled
        if change > 1e-9:
            raise MeasureError(f"the load at code {code} did not settle in {iterations} steps ({change:.3g} V)")
        outputs[code] = output
    return outputs


def output_linearity(outputs):
    """End-point INL at every code and DNL of every step, in LSB, from the outputs in V."""
    outputs = np.asarray(outputs, dtype=float)
    if outputs.size < 2 or not np.all(np.isfinite(outputs)):
        raise MeasureError("the outputs need two or more finite codes")
    lsb = (outputs[-1] - outputs[0]) / (outputs.size - 1)
    if lsb == 0:
        raise MeasureError("the end codes give the same output, so there is no LSB")
    inl = (outputs - outputs[0]) / lsb - np.arange(outputs.size)
    dnl = np.diff(outputs) / lsb - 1
    return inl, dnl, lsb


def worst(values):
    """The largest magnitude of an array."""
    return float(np.max(np.abs(values)))


def read_table(path, units=None):
    """Unit resistances in ohm from a table with one 'unit ohms' line for each unit, in order; '#' starts a comment."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.replace(",", " ").split()
        where = f"{path}, line {index}"
        if len(fields) != 2 or not fields[0].isdigit():
            raise MeasureError(f"{where}: cannot read '{line}'")
        unit = int(fields[0])
        if unit in values:
            raise MeasureError(f"{where}: unit {unit} is given twice")
        values[unit] = number(fields[1], where)
    if not values:
        raise MeasureError(f"{path}: no unit in the table")
    count = units or max(values) + 1
    missing = [unit for unit in range(count) if unit not in values]
    if missing or len(values) != count:
        raise MeasureError(f"{path}: units {', '.join(map(str, missing)) or 'beyond the string'} missing or extra")
    return [values[unit] for unit in range(count)]


def deck(header, netlist, cell, ports):
    """The bench's deck: the extracted string across FULL_SCALE volts, every tap and the current printed."""
    lines = [f"* linearity of {cell}, written by eisberg.benches.dac_linearity", f".include {header}",
             f".include {netlist}", *ngspice.SHUNT, f"Xdut {' '.join(ports)} {cell}", f"Vhi VHI 0 {FULL_SCALE:g}",
             "Vlo VLO 0 0",
             "Vsub VSUB 0 0", ".control", "set num_threads=1", "op"]
    for port in ports:
        if port != "VSUB":
            lines += [f"let tap = v({port.lower()})", f"echo \"string tap {port} $&tap\""]
    lines += ["let total = -i(vhi)", "echo \"string current VHI $&total\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_output(path, taps):
    """Unit resistances in ohm from the deck's printed taps and current; taps are the port names, VLO first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    voltages, current = {}, None
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.startswith("string "):
            continue
        match = LINE.match(line)
        where = f"{path}, line {index}"
        if not match:
            raise MeasureError(f"{where}: cannot read '{line}'")
        kind, name, text = match.groups()
        value = number(text, where)
        if kind == "current":
            current = value
        else:
            voltages[name.upper()] = value
    missing = [tap for tap in taps if tap not in voltages]
    if missing:
        raise MeasureError(f"{path}: no voltage for {', '.join(missing[:4])}")
    if current is None or current <= 0:
        raise MeasureError(f"{path}: no current through the string")
    return [(voltages[high] - voltages[low]) / current for low, high in zip(taps, taps[1:])]


def bench(argv=None):
    """The signoff command: run the extracted string in $SIGNOFF_DIR and print its linearity."""
    parser = argparse.ArgumentParser(prog="eisberg.benches.dac_linearity", description=__doc__)
    parser.add_argument("cell", help="the string, res_string_Nb")
    parser.add_argument("--table", help="read unit resistances from this table instead of running the netlist")
    args = parser.parse_args(argv)
    try:
        if args.table:
            resistances = read_table(args.table)
        else:
            require_signoff("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
            ports = subcircuit_ports(os.environ["SIGNOFF_NETLIST"], args.cell)
            taps = [port for port in ports if port != "VSUB"]
            if taps[0] != "VLO" or taps[-1] != "VHI":
                raise MeasureError(f"{args.cell}: its ports run {taps[0]} to {taps[-1]}, not VLO to VHI")
            print(f"string: {args.cell} at {os.environ.get('SIGNOFF_CORNER', 'its corner')} in "
                  f"{os.environ['SIGNOFF_DIR']}", flush=True)
            text = deck(os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"]).resolve(), args.cell, ports)
            output = ngspice.run(os.environ["SIGNOFF_DIR"], DECK, text, OUTPUT)
            resistances = read_output(output, taps)
        _, inl, dnl = linearity(resistances)
    except MeasureError as error:
        print(f"string: {error}", file=sys.stderr)
        return 1
    print(f"inl_lsb = {worst(inl):.5f}")
    print(f"dnl_lsb = {worst(dnl):.5f}")
    print(f"total_kohm = {sum(resistances) / 1000:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(bench())
