"""Benches of the analog tiles: the pair's offset and the mirror's ratio and output resistance."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from eisberg.analysis import ngspice
from eisberg.analysis.leakage import subcircuit_lines
from eisberg.analysis.sweep import MeasureError, number, read_table, require_signoff, tagged_lines

# The pair's drain current, each device diode-connected
PAIR_CURRENT = 10e-6

# The mirror's reference current, and the output range over which its ratio is judged
MIRROR_CURRENT = 10e-6
OUT_RANGE = (0.5, 1.2)
OUT_STEP = 0.01
LINE = re.compile(r"^tile (\S+) (\S+)\s*$")


def ratio_of(cell):
    """N of a mirror_nfet tile's 1:N, from its netlist's output and reference fingers."""
    match = re.fullmatch(r"mirror_nfet(?:_w\d+_l\d+_(\d))?", cell)
    if not match:
        raise MeasureError(f"{cell} is not a mirror_nfet tile")
    return int(match[1] or 2)


def pair_deck(header, netlist, cell, ports):
    """Both devices diode-connected at PAIR_CURRENT, sources and body at ground."""
    nets = {"D1": "d1", "D2": "d2", "G1": "d1", "G2": "d2", "S": "0", "B": "0"}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise MeasureError(f"ports {', '.join(missing)} of {cell} are not ones that the bench drives")
    lines = [f"* offset of {cell}, written by eisberg.analysis.tile_benches", f".include {header}",
             f".include {netlist}", f"Xdut {' '.join(nets[port] for port in ports)} {cell}",
             f"I1 0 d1 {PAIR_CURRENT:g}", f"I2 0 d2 {PAIR_CURRENT:g}",
             ".control", "set num_threads=1", "op", "let f = v(d1)", "echo \"tile vgs1 $&f\"", "let f = v(d2)",
             "echo \"tile vgs2 $&f\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def output_devices(netlist, cell):
    """The instances of the tile's netlist with a diffusion on OUT, for their small-signal parameters."""
    _, body = subcircuit_lines(netlist, cell)
    found = [fields[0].lower() for fields in body
             if fields[0][:1].upper() == "X" and len(fields) >= 5 and "OUT" in (fields[1].upper(), fields[3].upper())]
    if not found:
        raise MeasureError(f"{netlist}: {cell} has no device on OUT")
    return found


def mirror_deck(header, netlist, cell, ports, devices, model="sky130_fd_pr__nfet_01v8"):
    """The reference at MIRROR_CURRENT into IN, OUT swept by a source over OUT_RANGE, and the output
    devices' summed gds at the middle of the range."""
    nets = {"IN": "in", "OUT": "out", "S": "0", "B": "0"}
    missing = [port for port in ports if port not in nets]
    if missing:
        raise MeasureError(f"ports {', '.join(missing)} of {cell} are not ones that the bench drives")
    low, high = OUT_RANGE
    lines = [f"* ratio of {cell}, written by eisberg.analysis.tile_benches", f".include {header}",
             f".include {netlist}", f"Xdut {' '.join(nets[port] for port in ports)} {cell}",
             f"Iref 0 in {MIRROR_CURRENT:g}", "Vout out 0 0",
             ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
             "op", "let f = v(in)", "echo \"tile vin $&f\"",
             f"alter vout dc = {(low + high) / 2:g}", "op",
             "let f = " + " + ".join(f"@m.xdut.{device}.m{model}[gds]" for device in devices),
             "echo \"tile gds $&f\"", "let f = i(vout)", "echo \"tile iout $&f\"",
             f"dc vout {low:g} {high:g} {OUT_STEP:g}", "wrdata sweep.txt i(vout)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_figures(path, names):
    """{name: value} of the 'tile NAME VALUE' lines, each name once."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    for where, match in tagged_lines(path, "tile ", LINE):
        name, text = match.groups()
        if name not in names or name in found:
            raise MeasureError(f"{where}: '{name}' is unknown or printed twice")
        found[name] = number(text, where)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def mirror_figures(volts, currents, ratio, reference=MIRROR_CURRENT):
    """(largest ratio error over the range in %, as a magnitude; output resistance in kOhm) from the sweep.

    The output current is what the sweep's source takes in, and the output resistance is the slope's
    inverse by a straight fit over the range.
    """
    volts, currents = np.asarray(volts), np.abs(np.asarray(currents))
    if len(volts) < 3 or np.any(np.diff(volts) <= 0):
        raise MeasureError("the output sweep needs three rising points at least")
    errors = (currents / (ratio * reference) - 1) * 100
    worst = np.max(np.abs(errors))
    slope = np.polyfit(volts, currents, 1)[0]
    if slope <= 0:
        raise MeasureError(f"the output current falls with the output voltage ({slope:.3g} A/V)")
    return float(worst), float(1 / slope / 1e3)


def pair(cell):
    require_signoff("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    ports, _ = subcircuit_lines(os.environ["SIGNOFF_NETLIST"], cell)
    text = pair_deck(os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"]).resolve(), cell, ports)
    found = read_figures(ngspice.run(os.environ["SIGNOFF_DIR"], "pair.sp", text, "pair.out"), ("vgs1", "vgs2"))
    return {"offset_mv": (found["vgs1"] - found["vgs2"]) * 1e3, "vgs_mv": found["vgs1"] * 1e3}


def mirror(cell):
    require_signoff("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    ports, _ = subcircuit_lines(os.environ["SIGNOFF_NETLIST"], cell)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    text = mirror_deck(os.environ["SIGNOFF_HEADER"], netlist, cell, ports, output_devices(netlist, cell))
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = read_figures(ngspice.run(folder, "mirror.sp", text, "mirror.out"), ("vin", "gds", "iout"))
    rows = np.array(read_table(folder / "sweep.txt", ["i(vout)"]))
    error, resistance = mirror_figures(rows[:, 0], rows[:, 1], ratio_of(cell))
    if found["gds"] <= 0:
        raise MeasureError(f"the output devices' gds is {found['gds']:g} S")
    return {"ratio_error_pct": error, "rout_kohm": resistance, "rout_gds_kohm": 1 / found["gds"] / 1e3,
            "iout_ua": abs(found["iout"]) * 1e6, "vin_mv": found["vin"] * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.analysis.tile_benches", description=__doc__)
    parser.add_argument("bench", choices=("pair", "mirror"))
    parser.add_argument("cell", help="the tile")
    args = parser.parse_args(argv)
    print(f"{args.bench}: {args.cell} at {os.environ.get('SIGNOFF_CORNER', 'its corner')}", flush=True)
    try:
        found = pair(args.cell) if args.bench == "pair" else mirror(args.cell)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
