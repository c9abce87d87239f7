"""Characterisation of the arrays and dac_5b for the Liberty libraries: standby current and pin charge."""
import argparse
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from eisberg.benches.leakage import (DNWELL_DIODE, GMIN, LEAST_SEPARATION, NWELL_DIODE, NWELL_MODEL, NWELL_PARAMETERS,
                                     PWELL_DIODE, check_cross_coupled, counted, shape_of, storage_nodes,
                                     subcircuit_lines)
from eisberg.benches.wells import block_wells
from eisberg.checks.blocks import LayoutProblem
from eisberg.spice import corners, ngspice
from eisberg.spice.readers import MeasureError, number, print_figures, require_signoff, tagged_lines

DAC = "dac_5b"
LIMITS = "signoff/sram.limits.toml"
DATASHEET = "doc/datasheet.rst"
GDS = "build/gds"
DECK = "run.sp"
OUTPUT = "run.log"
FIGURES = "figures.csv"
FRESH = "fresh.csv"

# Each input has a slot: one edge at its start, the edge back half way, and the charge read over the first half
SLOT_PS = 2000
EDGE_PS = 400
START_PS = 1000

CURRENTS = ("VDD", "BL", "BLB", "VNW", "VPW", "VSS", "WL", "PWELL", "DNWELL", "NWELL")
LINE = re.compile(r"^lib (point|current|voltage|charge) (\S+)(?: +(\S+))?(?: +(\S+))?(?: +(\S+))?\s*$")


@dataclass(frozen=True)
class Point:
    """One corner's temperature, supply and chosen p-well bias."""
    name: str
    temp: float
    vdd: float
    vpw: float


def points(base, fresh, limits=LIMITS, datasheet=DATASHEET):
    """The points of one run. A stepped run takes every locked corner of the base corner's process, which
    must share its resistor and capacitor corners; a fresh run takes the base corner alone."""
    found = corners.locked(limits)
    if base not in found:
        raise MeasureError(f"{base} is not a locked corner")
    biases = corners.chosen(datasheet)
    names = [base] if fresh else [name for name, corner in found.items() if corner["process"] == found[base]["process"]]
    for name in names:
        if (found[name]["res"], found[name]["cap"]) != (found[base]["res"], found[base]["cap"]):
            raise MeasureError(f"{name} has other resistor or capacitor corners than {base}, so it needs a run of its own")
        if name not in biases:
            raise MeasureError(f"{datasheet}: no chosen code at {name}")
    return [Point(name, found[name]["temp"], found[name]["vdd"], biases[name][1]) for name in names]


def _pin(port):
    return port.lower()


def slots(ports):
    """[(port, start in ps, first level, second level)] of every input that the transient steps in turn: the
    word lines and the DAC's code bits from low, the bit lines from high."""
    found = []
    for port in ports:
        if re.fullmatch(r"WL\d+|B\d+", port):
            found.append((port, 0, 1))
        elif re.fullmatch(r"BLB?\d+", port):
            found.append((port, 1, 0))
    return [(port, START_PS + number * SLOT_PS, first, second) for number, (port, first, second) in enumerate(found)]


def drive_lines(steps):
    """Each input's source: a shape from its first level to its second and back, scaled to the supply by an
    E source whose gain a stepped run alters, and a 0 V meter that reads its current."""
    lines = []
    for port, start, first, second in steps:
        pin = _pin(port)
        shape = (f"pwl(0 {first} {start}p {first} {start + EDGE_PS}p {second} {start + SLOT_PS // 2}p {second} "
                 f"{start + SLOT_PS // 2 + EDGE_PS}p {first})")
        lines += [f"Vshape_{pin} shape_{pin} 0 {shape}", f"Edrive_{pin} drive_{pin} 0 shape_{pin} 0 {{vdd}}",
                  f"Vmeter_{pin} drive_{pin} {pin} 0"]
    return lines


def transient_lines(steps):
    """The transient over every slot, and each input's charge over the first half of its slot."""
    lines = [f"tran {EDGE_PS}p {steps[-1][1] + SLOT_PS}p 0 {SLOT_PS // 2}p"]
    for port, start, *_ in steps:
        pin = _pin(port)
        lines += [f"meas tran q_{pin} integ i(vmeter_{pin}) from={start}p to={start + SLOT_PS // 2}p",
                  f"echo \"lib charge {port} $&q_{pin}\""]
    return lines


def array_deck(header, netlist, cell, ports, wells, nodes, run_points, stepped):
    """The deck of one array run: at each point an operating point in standby at the chosen bias, then a
    transient that steps every word line and bit line in turn. A stepped run sets each point's temperature
    and supply in place; a fresh run keeps the header's own."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    steps = slots(ports)
    supplies = {"VDD": "VDD", "VSS": "VSS", "VPW": "VPW", "VNW": "VNW"}
    lines = [f"* characterisation of {cell} for its Liberty libraries, written by eisberg.benches.characterise",
             f".include {header}", f".include {netlist}", f".include {root / NWELL_MODEL}",
             ".param " + " ".join(NWELL_PARAMETERS),
             "* The default gmin of 1e-12 S would add currents of the order of a cell's own",
             f".option gmin={GMIN:g}",
             "* KLU solves the extracted array's matrix in about half the time of ngspice's default solver",
             ".options klu",
             f"Xdut {' '.join(supplies.get(port, _pin(port)) for port in ports)} {cell}",
             "Vvdd VDD 0 {vdd}", "Vvnw VNW 0 {vdd}", "Vvss VSS 0 0", "Vvpw VPW 0 0",
             "* Well junctions as the leakage bench draws them, each read by a 0 V source at its cathode",
             "Vdnwell VNW dnwell_k 0",
             f"Xdnwell 0 dnwell_k {DNWELL_DIODE} area={wells.dnwell.area:.4f} perim={wells.dnwell.edge:.4f}",
             "Vpwell VNW pwell_k 0", "Vpwell_anode pwell_a 0 0",
             f"Xpwell pwell_a pwell_k {PWELL_DIODE} area={wells.pwell.area:.4f} perim={wells.pwell.edge:.4f}",
             "Vnwell VNW nwell_k 0",
             f"Dnwell 0 nwell_k {NWELL_DIODE} area={wells.nwell_outside.area:.4f} pj={wells.nwell_outside.edge:.4f}",
             "* Each input: a shape from 0 to 1, scaled to the supply, and a 0 V source that reads its current",
             *drive_lines(steps)]

    # Set every storage node
    for node in nodes:
        first, second = node.probes("extracted")
        high, low = ("{vdd}", 0) if node.high else (0, "{vdd}")
        lines.append(f".nodeset v({first})={high} v({second})={low}")

    # Solve and step each point
    # Read the p-well diode at its cathode, as the leakage bench does: the kit's diode has about 1e-9 ohm in
    # series with its anode, and the anode's source reads nothing useful
    figures = {"VDD": "i(vvdd)", "VNW": "i(vvnw)", "VPW": "i(vvpw)", "VSS": "i(vvss)", "PWELL": "i(vpwell)",
               "DNWELL": "i(vdnwell)", "NWELL": "i(vnwell)"}
    for kind in ("WL", "BL", "BLB"):
        meters = [f"i(vmeter_{_pin(port)})" for port, *_ in steps if re.fullmatch(rf"{kind}\d+", port)]
        figures[kind] = " + ".join(meters)
    lines += [".control", "set num_threads=1"]
    for point in run_points:
        if stepped:
            lines += [f"option temp={point.temp:g}"]
            lines += [f"alter {source} dc={point.vdd:g}" for source in ("vvdd", "vvnw")]
            lines += [f"alter edrive_{_pin(port)} gain={point.vdd:g}" for port, *_ in steps]
        lines += [f"alter {source} dc={point.vpw:g}" for source in ("vvpw", "vpwell_anode")]
        lines += ["op", f"echo \"lib point {point.name} {point.temp:g} {point.vdd:g} {point.vpw:g}\""]
        for number_, (name, vector) in enumerate(figures.items()):
            lines += [f"let f{number_} = {vector}", f"echo \"lib current {name} $&f{number_}\""]
        for node in nodes:
            for probe in node.probes("extracted"):
                lines += [f"let f = v({probe})", f"echo \"lib voltage {probe.removeprefix('xdut.')} $&f\""]
        lines += [*transient_lines(steps), "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_array(path, run_points, ports, nodes):
    """{point: {"current": {source: A}, "charge": {port: C}}} of an array run, every figure required, and
    every cell's nodes at least 0.8 VDD apart."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    inputs = [port for port, *_ in slots(ports)]
    names = [probe.removeprefix("xdut.") for node in nodes for probe in node.probes("extracted")]
    readings, point = {}, None
    for where, match in tagged_lines(path, "lib ", LINE):
        kind, name, *values = match.groups()
        if kind == "point":
            if name in readings:
                raise MeasureError(f"{where}: point {name} is printed twice")
            point = name
            readings[point] = {"current": {}, "voltage": {}, "charge": {}}
            continue
        if point is None:
            raise MeasureError(f"{where}: a figure comes before the first point")
        wanted = {"current": CURRENTS, "voltage": names, "charge": inputs}[kind]
        if name not in wanted or name in readings[point][kind]:
            raise MeasureError(f"{where}: {kind} '{name}' is unknown or printed twice at {point}")
        readings[point][kind][name] = number(values[0], where)

    # Require every point and figure, and a held state in every cell
    for run_point in run_points:
        if run_point.name not in readings:
            raise MeasureError(f"{path}: no figures at {run_point.name}")
        reading = readings[run_point.name]
        for kind, wanted in (("current", CURRENTS), ("voltage", names), ("charge", inputs)):
            missing = [name for name in wanted if name not in reading[kind]]
            if missing:
                raise MeasureError(f"{path}: no {kind} at {run_point.name} for {', '.join(missing[:4])}")
        for node in nodes:
            first, second = (probe.removeprefix("xdut.") for probe in node.probes("extracted"))
            gap = abs(reading["voltage"][first] - reading["voltage"][second])
            if gap < LEAST_SEPARATION * run_point.vdd:
                raise MeasureError(f"{path}: at {run_point.name} {first} and {second} lie {gap:.4g} V apart, "
                                   f"under 0.8 VDD, so the cell sits at a metastable point")
    return readings


def power_nw(currents, vdd, vpw):
    """The array's standby power in nW from its sources' currents in A: VDD, the bit lines and VNW at the
    supply, and under bias VPW with the p-well diode at VPW's magnitude."""
    positive = sum(abs(currents[source]) for source in ("VDD", "BL", "BLB", "VNW"))
    negative = abs(currents["VPW"]) + abs(currents["PWELL"]) if vpw != 0 else 0.0
    return (positive * vdd + negative * abs(vpw)) * 1e9


def array_figures(reading, point):
    """Rows of (name, value) of one point: the counted current and power, and each input's capacitance."""
    currents = reading["current"]
    rows = [("counted_na", counted(currents, point.vpw) * 1e9), ("power_nw", power_nw(currents, point.vdd, point.vpw))]
    rows += [(f"cap_ff {port}", abs(charge) / point.vdd * 1e15) for port, charge in reading["charge"].items()]
    return rows


def write_figures(folder, rows_by_point, name=FIGURES):
    """Write a figures file in folder, point,name,value, one row a figure, and print each figure."""
    lines = ["point,name,value"]
    printed = {}
    for point, rows in rows_by_point.items():
        lines += [f"{point},{name},{value:.6g}" for name, value in rows]
        printed.update({f"{point}_{name.replace(' ', '_')}": value for name, value in rows})
    path = Path(folder) / name
    path.write_text("\n".join(lines) + "\n")
    print_figures(printed)
    return path


def run_array(header, netlist, cell, base, fresh, folder, gds=GDS):
    """Run one array deck of sram_RxC and write its figures: a fresh run's as the stepped runs' check, else
    every corner of the base corner's process."""
    run_points = points(base, fresh)
    nodes = storage_nodes(*shape_of(cell))
    ports, _ = subcircuit_lines(netlist, cell)
    check_cross_coupled(netlist, cell, nodes)
    try:
        wells = block_wells(gds, cell)
    except LayoutProblem as error:
        raise MeasureError(str(error)) from None
    text = array_deck(header, Path(netlist).resolve(), cell, ports, wells, nodes, run_points, stepped=not fresh)
    output = ngspice.run(folder, DECK, text, OUTPUT)
    readings = read_array(output, run_points, ports, nodes)
    rows = {point.name: array_figures(readings[point.name], point) for point in run_points}
    return write_figures(folder, rows, FRESH if fresh else FIGURES)


def dac_deck(header, netlist, ports):
    """The deck of one DAC run at the header's corner: each code bit stepped in turn from 0 V to VDD and back,
    the other bits low and OUT unloaded, since a bit's gates do not see OUT's load."""
    steps = slots(ports)
    nets = {"VDD": "VDD", "VSS": "0", "VNEG": "VNEG", "OUT": "out"}
    lines = [f"* pin charge of {DAC} for its Liberty libraries, written by eisberg.benches.characterise",
             f".include {header}", f".include {netlist}", *ngspice.SHUNT,
             f"Xdac {' '.join(nets.get(port, _pin(port)) for port in ports)} {DAC}",
             "Vvdd VDD 0 {vdd}", "Vvneg VNEG 0 -0.6", *drive_lines(steps),
             ".control", "set num_threads=1", *transient_lines(steps), ".endc", ".end"]
    return "\n".join(lines) + "\n", [port for port, *_ in steps]


def read_dac(path, bits, vdd):
    """Rows of (name, value): each code bit's capacitance in fF."""
    found = {}
    for where, match in tagged_lines(path, "lib ", LINE):
        kind, name, *values = match.groups()
        if kind != "charge" or name not in bits or name in found:
            raise MeasureError(f"{where}: '{kind} {name}' is unknown or printed twice")
        found[name] = number(values[0], where)
    missing = [bit for bit in bits if bit not in found]
    if missing:
        raise MeasureError(f"{path}: no charge for {', '.join(missing)}")
    return [(f"cap_ff {bit}", abs(found[bit]) / vdd * 1e15) for bit in bits]


def run_dac(header, netlist, corner, vdd, folder):
    """Run the DAC's charge deck at one corner and write its figures."""
    ports, _ = subcircuit_lines(netlist, DAC)
    text, bits = dac_deck(header, Path(netlist).resolve(), ports)
    output = ngspice.run(folder, DECK, text, OUTPUT)
    return write_figures(folder, {corner: read_dac(output, bits, vdd)})


def require_same(netlist, extracted, cell):
    """Fail unless the run's netlist holds the same subcircuit as the file that signoff extract wrote."""
    if subcircuit_lines(netlist, cell) != subcircuit_lines(extracted, cell):
        raise MeasureError(f"{netlist}: {cell} differs from {extracted}; run signoff extract again")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.benches.characterise", description=__doc__)
    parser.add_argument("extracted", help="build/extracted/CELL.spice, which signoff extract writes, of sram_RxC "
                        "or dac_5b")
    parser.add_argument("--fresh", action="store_true", help="take the run's own corner alone, nothing stepped, "
                        "to check the stepped runs")
    args = parser.parse_args(argv)
    try:
        require_signoff("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        corner, folder = os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_DIR"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        cell = Path(args.extracted).stem
        print(f"characterise: {cell} from {corner} in {folder}", flush=True)
        require_same(netlist, args.extracted, cell)
        if cell != DAC:
            path = run_array(os.environ["SIGNOFF_HEADER"], netlist, cell, corner, args.fresh, folder)
        else:
            path = run_dac(os.environ["SIGNOFF_HEADER"], netlist, corner,
                           number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD"), folder)
    except MeasureError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: wrote {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
