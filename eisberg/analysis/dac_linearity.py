"""Linearity of the DAC's resistor string from the resistance of each unit."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from eisberg.analysis import ngspice
from eisberg.analysis.cell_leakage import subcircuit_ports
from eisberg.analysis.sweep import MeasureError, number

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
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        bad = int(np.flatnonzero(~np.isfinite(values) | (values <= 0))[0])
        raise MeasureError(f"unit {bad} has a resistance of {values[bad]:g} ohm, which no unit can have")
    count = values.size
    fractions = np.concatenate(([0.0], np.cumsum(values))) / values.sum()
    inl = fractions * count - np.arange(count + 1)
    dnl = values / values.sum() * count - 1
    return fractions, inl, dnl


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
    lines = [f"* linearity of {cell}, written by eisberg.analysis.dac_linearity", f".include {header}",
             f".include {netlist}", f"Xdut {' '.join(ports)} {cell}", f"Vhi VHI 0 {FULL_SCALE:g}", "Vlo VLO 0 0",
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
    parser = argparse.ArgumentParser(prog="eisberg.analysis.dac_linearity", description=__doc__)
    parser.add_argument("cell", help="the string, res_string_Nb")
    parser.add_argument("--table", help="read unit resistances from this table instead of running the netlist")
    args = parser.parse_args(argv)
    try:
        if args.table:
            resistances = read_table(args.table)
        else:
            missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR") if name not in os.environ]
            if missing:
                raise MeasureError(f"{', '.join(missing)} not set; signoff runs this command")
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
