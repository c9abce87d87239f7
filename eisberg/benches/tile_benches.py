"""Benches of the analog tiles: the pair's offset, the mirror's ratio, the decap's capacitance and the PNP's Vbe."""
import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from eisberg.benches.leakage import subcircuit_lines
from eisberg.checks.blocks import LayoutProblem, flat_layout
from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError, number, print_figures, read_table, require_signoff, tagged_lines

# The pair's drain current, each device diode-connected
PAIR_CURRENT = 10e-6

# The mirror's reference current, and the output range over which its ratio is judged
MIRROR_CURRENT = 10e-6
OUT_RANGE = (0.5, 1.2)
OUT_STEP = 0.01
LINE = re.compile(r"^tile (\S+) (\S+)\s*$")

# The decap's one AC frequency, far below the plates' own RC corner
DECAP_FREQUENCY = 1e6

# The PNP's two emitter currents, and the step either side of the run's temperature for its slope
PNP_CURRENTS = (1e-6, 10e-6)
PNP_STEP_K = 1.0


def ratio_of(cell):
    """N of a mirror tile's 1:N, from its name."""
    match = re.fullmatch(r"mirror_[np]fet(?:_w\d+_l\d+_(\d))?", cell)
    if not match:
        raise MeasureError(f"{cell} is not a mirror_nfet or mirror_pfet tile")
    return int(match[1] or 2)


def deck_head(what, header, netlist, cell, ports, nets):
    """A deck's title, includes and the tile's instance, each port on the node that nets gives it."""
    missing = [port for port in ports if port not in nets]
    if missing:
        raise MeasureError(f"ports {', '.join(missing)} of {cell} are not ones that the bench drives")
    return [f"* {what} of {cell}, written by eisberg.benches.tile_benches", f".include {header}",
            f".include {netlist}", f"Xdut {' '.join(nets[port] for port in ports)} {cell}"]


def pair_deck(header, netlist, cell, ports):
    """Both devices diode-connected at PAIR_CURRENT, sources and body at ground."""
    nets = {"D1": "d1", "D2": "d2", "G1": "d1", "G2": "d2", "S": "0", "B": "0"}
    lines = deck_head("offset", header, netlist, cell, ports, nets) + [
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


def mirror_deck(header, netlist, cell, ports, devices, supply=None):
    """The reference at MIRROR_CURRENT through IN, OUT swept by a source over OUT_RANGE from the sources,
    and the output devices' summed gds at the middle of the range.

    With no supply the tile is an nfet mirror with its sources at ground. With a supply it is a pfet
    mirror whose sources sit at that supply, so OUT sweeps from supply less the range's top up.
    """
    low, high = OUT_RANGE
    nets = {"IN": "in", "OUT": "out", "S": "0", "B": "0"}
    model, feed, start, stop = "sky130_fd_pr__nfet_01v8", [f"Iref 0 in {MIRROR_CURRENT:g}"], low, high
    if supply is not None:
        nets |= {"S": "vdd", "B": "vdd"}
        model, start, stop = "sky130_fd_pr__pfet_01v8", supply - high, supply - low
        feed = [f"Vdd vdd 0 {supply:g}", f"Iref in 0 {MIRROR_CURRENT:g}"]
    lines = deck_head("ratio", header, netlist, cell, ports, nets) + feed + [
        "Vout out 0 0",
        ".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
        "op", "let f = v(in)", "echo \"tile vin $&f\"",
        f"alter vout dc = {(start + stop) / 2:.6g}", "op",
        "let f = " + " + ".join(f"@m.xdut.{device}.m{model}[gds]" for device in devices),
        "echo \"tile gds $&f\"", "let f = i(vout)", "echo \"tile iout $&f\"",
        f"dc vout {start:.6g} {stop:.6g} {OUT_STEP:g}", "wrdata sweep.txt i(vout)", ".endc", ".end"]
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


def decap_deck(header, netlist, cell, ports):
    """VDD at the corner's supply with an AC volt on it, VSS at ground: the DC current and the capacitance."""
    lines = deck_head("capacitance", header, netlist, cell, ports, {"VDD": "vdd", "VSS": "0"}) + [
        "Vdd vdd 0 dc {vdd} ac 1",
        ".control", "set num_threads=1", "op", "let f = -i(vdd)", "echo \"tile leak $&f\"",
        f"ac lin 1 {DECAP_FREQUENCY:g} {DECAP_FREQUENCY:g}",
        f"let f = -imag(i(vdd)) / (2 * pi * {DECAP_FREQUENCY:g})", "echo \"tile c $&f\"", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pnp_deck(header, netlist, cell, ports, temperature):
    """The emitter fed at each of PNP_CURRENTS with base and collector at ground, then at the first current
    an operating point one step either side of the run's temperature.

    The steps set the temperature by option temp. ngspice's dc sweep of temp moved an ideal diode's voltage
    2% less than two operating points at the same temperatures did, past the first point of the sweep.
    """
    low, high = PNP_CURRENTS
    lines = deck_head("Vbe", header, netlist, cell, ports, {"E": "e", "VSS": "0"}) + [
        f"Ie 0 e {low:g}", ".control", "set num_threads=1",
        "op", "let f = v(e)", "echo \"tile vbe_low $&f\"",
        f"alter ie dc = {high:g}", "op", "let f = v(e)", "echo \"tile vbe_high $&f\"",
        f"alter ie dc = {low:g}",
        f"option temp = {temperature - PNP_STEP_K:g}", "op", "let f = v(e)", "echo \"tile vbe_colder $&f\"",
        f"option temp = {temperature + PNP_STEP_K:g}", "op", "let f = v(e)", "echo \"tile vbe_warmer $&f\"",
        ".endc", ".end"]
    return "\n".join(lines) + "\n"


def footprint_um2(folder, cell):
    """The area of the tile's extent in um2, from its GDS files."""
    try:
        layout = flat_layout(folder, cell)
    except LayoutProblem as error:
        raise MeasureError(str(error)) from None
    box = layout.cell(cell).bbox()
    if box.empty():
        raise MeasureError(f"{folder}: {cell} holds no shape")
    return box.width() * box.height() * layout.dbu ** 2


def decap_figures(capacitance, leak, area):
    """(pF, fF a um2 of the tile, pA) from the AC capacitance in F, the DC current in A and the tile's area."""
    if capacitance <= 0:
        raise MeasureError(f"the capacitance is {capacitance:g} F, not positive")
    if area <= 0:
        raise MeasureError(f"the tile's area is {area:g} um2, not positive")
    if leak < 0:
        raise MeasureError(f"the tile gives {-leak:g} A back into VDD")

    # Add zero so that an exact -0 from ngspice prints as 0
    return capacitance * 1e12, capacitance * 1e15 / area, leak * 1e12 + 0.0


def pnp_figures(vbe_low, vbe_high, colder, warmer):
    """{figure: value} in mV and mV/K, the slope from Vbe at the lower current one step either side of the
    run's temperature; Vbe must rise with the current and fall with the temperature."""
    slope = (warmer - colder) / (2 * PNP_STEP_K)
    if not 0 < vbe_low < vbe_high:
        raise MeasureError(f"Vbe is {vbe_low:g} V at the lower current and {vbe_high:g} V at the higher, "
                           f"which no forward diode gives")
    if slope >= 0:
        raise MeasureError(f"Vbe rises with temperature ({slope * 1e3:.3g} mV/K), which no forward diode does")
    return {"vbe_mv": (vbe_low * 1e3, vbe_high * 1e3), "dvbe_mv": (vbe_high - vbe_low) * 1e3,
            "slope_mv_per_k": slope * 1e3}


def decap(cell):
    require_signoff("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    ports, _ = subcircuit_lines(os.environ["SIGNOFF_NETLIST"], cell)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    output = ngspice.run(os.environ["SIGNOFF_DIR"], "decap.sp", decap_deck(os.environ["SIGNOFF_HEADER"], netlist, cell,
                                                                            ports), "decap.out")
    found = read_figures(output, ("leak", "c"))
    picofarads, density, leak = decap_figures(found["c"], found["leak"], footprint_um2("build/gds", cell))
    return {"c_pf": picofarads, "c_ff_per_um2": density, "leak_pa": leak}


def pnp(cell):
    require_signoff("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP")
    ports, _ = subcircuit_lines(os.environ["SIGNOFF_NETLIST"], cell)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    temperature = number(os.environ["SIGNOFF_TEMP"], "SIGNOFF_TEMP")
    output = ngspice.run(os.environ["SIGNOFF_DIR"], "pnp.sp",
                         pnp_deck(os.environ["SIGNOFF_HEADER"], netlist, cell, ports, temperature), "pnp.out")
    found = read_figures(output, ("vbe_low", "vbe_high", "vbe_colder", "vbe_warmer"))
    return pnp_figures(found["vbe_low"], found["vbe_high"], found["vbe_colder"], found["vbe_warmer"])


def pair(cell):
    require_signoff("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    ports, _ = subcircuit_lines(os.environ["SIGNOFF_NETLIST"], cell)
    text = pair_deck(os.environ["SIGNOFF_HEADER"], Path(os.environ["SIGNOFF_NETLIST"]).resolve(), cell, ports)
    found = read_figures(ngspice.run(os.environ["SIGNOFF_DIR"], "pair.sp", text, "pair.out"), ("vgs1", "vgs2"))
    return {"offset_mv": (found["vgs1"] - found["vgs2"]) * 1e3, "vgs_mv": found["vgs1"] * 1e3}


def mirror(cell):
    """The mirror's figures; a pfet mirror's voltages are taken as drops below its sources at VDD."""
    require_signoff("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
    ports, _ = subcircuit_lines(os.environ["SIGNOFF_NETLIST"], cell)
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    supply = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD") if cell.startswith("mirror_pfet") else None
    text = mirror_deck(os.environ["SIGNOFF_HEADER"], netlist, cell, ports, output_devices(netlist, cell), supply)
    folder = Path(os.environ["SIGNOFF_DIR"])
    found = read_figures(ngspice.run(folder, "mirror.sp", text, "mirror.out"), ("vin", "gds", "iout"))
    rows = np.array(read_table(folder / "sweep.txt", ["i(vout)"]))
    volts, currents, gate = rows[:, 0], rows[:, 1], found["vin"]
    if supply is not None:
        volts, currents, gate = supply - volts[::-1], currents[::-1], supply - gate
    error, resistance = mirror_figures(volts, currents, ratio_of(cell))
    if found["gds"] <= 0:
        raise MeasureError(f"the output devices' gds is {found['gds']:g} S")
    return {"ratio_error_pct": error, "rout_kohm": resistance, "rout_gds_kohm": 1 / found["gds"] / 1e3,
            "iout_ua": abs(found["iout"]) * 1e6, "vin_mv": gate * 1e3}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.benches.tile_benches", description=__doc__)
    benches = {"pair": pair, "mirror": mirror, "decap": decap, "pnp": pnp}
    parser.add_argument("bench", choices=tuple(benches))
    parser.add_argument("cell", help="the tile")
    args = parser.parse_args(argv)
    print(f"{args.bench}: {args.cell} at {os.environ.get('SIGNOFF_CORNER', 'its corner')}"
          f" and {os.environ.get('SIGNOFF_TEMP', 'its')} C", flush=True)
    try:
        found = benches[args.bench](args.cell)
    except MeasureError as error:
        print(f"{args.bench}: {error}", file=sys.stderr)
        return 1

    print_figures(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
