"""Standby leakage of an array with its well junctions."""
import argparse
import math
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from eisberg.benches.cell_leakage import SOURCES, counted_sources, least
from eisberg.benches.wells import DNWELL_DIODE, PWELL_DIODE, block_wells
from eisberg.checks.blocks import LayoutProblem
from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError, number, print_figures, require_signoff, tagged_lines

BIASES = (0.0, -0.6)
SOURCE_NAMES = {"VDD": "Vvdd", "BL": "Vbl", "BLB": "Vblb", "VNW": "Vvnw", "VPW": "Vvpw", "VSS": "Vvss", "WL": "Vwl"}
WELLS = ("DNWELL", "PWELL", "NWELL")
LEAST_SEPARATION = 0.8
GMIN = 1e-15
SPEC_RATIO = 2.0
OUTPUT = "leakage.out"
DECK = "leakage.sp"

# The combined library that the benches load has no n-well to substrate diode. The kit's
# ngspice library has one, whose two parameters below scale only its capacitance.
NWELL_MODEL = "sky130A/libs.tech/ngspice/parasitics/sky130_fd_pr__model__parasitic__diode_ps2nw.model.spice"
NWELL_DIODE = "sky130_fd_pr__model__parasitic__diode_ps2nw"
NWELL_PARAMETERS = (f"{NWELL_DIODE}__ajunction_mult=1", f"{NWELL_DIODE}__pjunction_mult=1")

LINE = re.compile(r"^leakage (point|current|voltage) (\S+)(?: +(\S+))?\s*$")

# VPW sits at ground where its current is read, and every other source returns to REFERENCE, which
# Vref holds at the parameter SHIFT, minus the bias. With VPW held at -0.6 V from ground, the reading
# at tt was off by several pA, more than the array's junctions draw, and did not follow the bias (the
# leakage study). The .nodeset values move with SHIFT, so each point is solved afresh from values
# that match it; a dc sweep of Vref left the dummy cells at their metastable point at ff, -40 C.
REFERENCE = "ref"
SHIFT = "shift"
REFERENCE_NOTE = ("* VPW sits at ground while its current is read. Every other source returns to ref, which Vref holds",
                  "* at the parameter shift, minus the bias, and the .nodeset values move with it.")


@dataclass(frozen=True)
class Node:
    """One storage node pair of a cell, with the value that its .nodeset gives the first node."""
    cell: tuple
    names: tuple
    high: bool

    def probes(self, style):
        """The ngspice names of both nodes in the extracted netlist ('extracted') or the schematic."""
        join = "_" if style == "extracted" else "."
        return tuple("xdut." + join.join([f"x{part}" for part in self.cell] + [name]).lower() for name in self.names)


def storage_nodes(rows, columns):
    """Every storage node pair of sram_RxC, as the compiler names them.

    The active cells hold a checkerboard, Q high where row and column add up to an even number.
    No tie sets the dummy rows' cells and the edge cells, and their first node is set low.
    """
    found = []
    for row in ["dummyB", *(f"row{r}" for r in range(rows)), "dummyT"]:
        found += [Node((row, "endL"), ("DQ", "DQB"), False), Node((row, "endR"), ("DQ", "DQB"), False)]
        for column in range(columns):
            high = row.startswith("row") and (int(row[3:]) + column) % 2 == 0
            found.append(Node((row, f"bit{column}"), ("Q", "QB"), high))
    return found


def _lines(text):
    return re.sub(r"\n\+", " ", text).splitlines()


def subcircuit_lines(netlist, cell):
    """The ports and the element lines of one subcircuit of a netlist file, or of a file that it includes.
    signoff's runs of a configuration of kind models hand the benches a file that only includes the netlist."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: no such file")
    ports, body, inside, included = None, [], False, []
    for line in _lines(netlist.read_text(errors="replace")):
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == cell.lower():
            ports, inside = [field.upper() for field in fields[2:]], True
        elif inside and fields and fields[0].lower() == ".ends":
            return ports, body
        elif inside and fields:
            body.append(fields)
        elif len(fields) == 2 and fields[0].lower() == ".include":
            included.append(netlist.parent / fields[1].strip("\"'"))

    # Look in the included files
    for path in included:
        if path.is_file():
            try:
                return subcircuit_lines(path, cell)
            except MeasureError:
                continue
    raise MeasureError(f"{netlist}: no complete subcircuit {cell}")


def check_cross_coupled(netlist, cell, nodes):
    """Fail unless every node pair is a net of the extracted cell, each node driving the other's pull-up."""
    _, body = subcircuit_lines(netlist, cell)
    pull_ups = set()
    for fields in body:
        if fields[0][0] in "xXmM" and len(fields) >= 6 and "pfet" in fields[5].lower():
            drain, gate, source = (field.lower() for field in fields[1:4])
            pull_ups.add((drain if source == "vdd" else source, gate))
    for node in nodes:
        first, second = (probe.removeprefix("xdut.") for probe in node.probes("extracted"))
        if (first, second) not in pull_ups or (second, first) not in pull_ups:
            raise MeasureError(f"{netlist}: {first} and {second} are not the cross-coupled nodes of one cell")


def port_net(port):
    """The bench net that a port of the array joins."""
    for pattern, net in ((r"WL\d+", "WL"), (r"BL\d+", "BL"), (r"BLB\d+", "BLB")):
        if re.fullmatch(pattern, port):
            return net
    if port in ("VDD", "VSS", "VPW", "VNW"):
        return port
    raise MeasureError(f"port {port} of the array is not one that the bench drives")


def shifted(volts):
    """Control lines that set the parameter SHIFT and parse the circuit again, which also undoes every
    alter, so that the sources and the .nodeset values take the new value."""
    return [f"alterparam {SHIFT}={volts + 0:g}", "reset"]


def deck(header, netlist, cell, ports, vdd, wells, nodes, style, biases=BIASES, extra=()):
    """The text of the bench's deck: the array in standby, its well diodes, and one operating point a bias.
    The control lines in extra follow each point's figures."""
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lines = [f"* standby leakage of {cell}, written by eisberg.benches.leakage",
             f".include {header}", f".include {netlist}", f".include {root / NWELL_MODEL}",
             ".param " + " ".join(NWELL_PARAMETERS),
             "* The default gmin of 1e-12 S would add currents of the order of a cell's own",
             f".option gmin={GMIN:g}",
             f"Xdut {' '.join(port_net(port) for port in ports)} {cell}",
             *REFERENCE_NOTE,
             f".param {SHIFT}=0", f"Vref {REFERENCE} 0 {{{SHIFT}}}",
             *(f"{SOURCE_NAMES[net]} {net} {REFERENCE} {volts:g}" for net, volts in
               (("VDD", vdd), ("VSS", 0), ("WL", 0), ("BL", vdd), ("BLB", vdd), ("VNW", vdd))),
             f"{SOURCE_NAMES['VPW']} VPW 0 0",
             "* Well junctions, each read by a 0 V source at its cathode. The kit's well diodes have about",
             "* 1e-9 ohm in series with their anode, and a source on that node reads its current as noise of",
             "* microamps. The p-well diode's anode therefore takes a source of its own at the VPW voltage.",
             "Vdnwell VNW dnwell_k 0",
             f"Xdnwell {REFERENCE} dnwell_k {DNWELL_DIODE} area={wells.dnwell.area:.4f} perim={wells.dnwell.edge:.4f}",
             "Vpwell VNW pwell_k 0",
             "Vpwell_anode pwell_a 0 0",
             f"Xpwell pwell_a pwell_k {PWELL_DIODE} area={wells.pwell.area:.4f} perim={wells.pwell.edge:.4f}",
             "Vnwell VNW nwell_k 0",
             f"Dnwell {REFERENCE} nwell_k {NWELL_DIODE} area={wells.nwell_outside.area:.4f} "
             f"pj={wells.nwell_outside.edge:.4f}"]

    # Set every storage node
    for node in nodes:
        first, second = node.probes(style)
        high, low = (vdd, 0) if node.high else (0, vdd)
        lines.append(f".nodeset v({first})={{{high:g}+{SHIFT}}} v({second})={{{low:g}+{SHIFT}}}")

    # Name the figures once, then solve and print them at each bias
    figures = [(f"current {source}", f"i({SOURCE_NAMES[source].lower()})") for source in SOURCES]
    figures += [(f"current {well}", f"i(v{well.lower()})") for well in WELLS]
    figures += [(f"voltage {probe.removeprefix('xdut.')}", f"v({probe}) - v({REFERENCE})") for node in nodes
                for probe in node.probes(style)]
    lines += [".control", "set num_threads=1"]
    shift = 0.0
    for bias in biases:
        if -bias != shift:
            shift = -bias
            lines += shifted(shift)
        lines += ["op", f"echo \"leakage point {bias:g}\""]
        for number, (label, vector) in enumerate(figures):
            lines += [f"let f{number} = {vector}", f"echo \"leakage {label} $&f{number}\""]
        lines += [*extra, "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_output(path, biases, nodes, style, vdd):
    """{bias: {"current": {source: A}, "voltage": {node: V}}} from the deck's printed lines.

    Every bias, source, well and node must be printed once, and each cell's two nodes must end at
    least 0.8 VDD apart.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    names = [probe.removeprefix("xdut.") for node in nodes for probe in node.probes(style)]
    expected = {"current": (*SOURCES, *WELLS), "voltage": names}
    readings, point = {}, None
    for where, match in tagged_lines(path, "leakage ", LINE):
        kind, name, text = match.groups()
        if kind == "point":
            point = number(name, where)
            if point in readings:
                raise MeasureError(f"{where}: VPW {point:g} V is printed twice")
            readings[point] = {"current": {}, "voltage": {}}
            continue
        if point is None:
            raise MeasureError(f"{where}: a figure comes before the first point")
        if name not in expected[kind] and name.upper() not in expected[kind]:
            raise MeasureError(f"{where}: unknown {kind} '{name}'")
        key = name.upper() if kind == "current" else name
        if key in readings[point][kind]:
            raise MeasureError(f"{where}: the {kind} of {name} is printed twice at VPW {point:g} V")
        readings[point][kind][key] = number(text, where)

    # Require every point and figure
    missing_points = [bias for bias in biases if bias not in readings]
    if missing_points or not readings:
        raise MeasureError(f"{path}: no figures at VPW {', '.join(f'{bias:g}' for bias in missing_points)} V")
    for bias, reading in readings.items():
        for kind, wanted in expected.items():
            missing = [name for name in wanted if name not in reading[kind]]
            if missing:
                raise MeasureError(f"{path}: no {kind} line at VPW {bias:g} V for {', '.join(missing[:4])}")

        # Refuse a metastable cell
        least_gap = LEAST_SEPARATION * vdd
        for node in nodes:
            first, second = (probe.removeprefix("xdut.") for probe in node.probes(style))
            gap = abs(reading["voltage"][first] - reading["voltage"][second])
            if gap < least_gap:
                raise MeasureError(f"{path}: at VPW {bias:g} V {first} and {second} lie {gap:.4g} V apart, under "
                                   f"0.8 VDD ({least_gap:.4g} V), so the cell sits at a metastable point")
    return readings


def counted(currents, bias):
    """The counted standby current in A, by the cell deck's counting rule.

    The p-well diode's anode has a source of its own, so under bias its current is added to VPW's.
    """
    sources = counted_sources(bias)
    total = sum(abs(currents[source]) for source in sources)
    return total + (abs(currents["PWELL"]) if "VPW" in sources else 0)


def wells_share(currents, bias):
    """The well diodes' part of the counted current in A. Under bias the p-well diode's current
    leaves VNW and enters the VPW source, so it counts twice."""
    pwell = abs(currents["PWELL"]) * (2 if bias != 0 else 1)
    return abs(currents["DNWELL"]) + abs(currents["NWELL"]) + pwell


def per_bit_pa(current, bits):
    """A counted current in A shared among the array's usable bits, in pA."""
    if isinstance(current, bool) or not isinstance(current, (int, float)) or not math.isfinite(current):
        raise MeasureError(f"counted current {current!r} is not a finite number")
    if current < 0:
        raise MeasureError(f"counted current {current:g} A is negative")
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise MeasureError(f"{bits!r} is not a number of bits")
    return current / bits * 1e12


def summary(readings, bits):
    """The figures of a run: i0, the least counted current and its bias, its wells and cells, the ratio,
    and the least counted current over the array's usable bits."""
    if 0 not in readings:
        raise MeasureError("the ratio needs a run at VPW 0 V")
    by_bias = {bias: counted(reading["current"], bias) for bias, reading in readings.items()}
    best, lowest = least(by_bias)
    if lowest <= 0:
        raise MeasureError(f"a counted current of {lowest:g} A cannot divide the ratio")
    wells = wells_share(readings[best]["current"], best)
    return {"i0_na": by_bias[0] * 1e9, "ibias_na": lowest * 1e9, "best_vpw_v": best, "wells_na": wells * 1e9,
            "cells_na": (lowest - wells) * 1e9, "array_ratio": by_bias[0] / lowest,
            "per_bit_pa": per_bit_pa(lowest, bits)}


def shape_of(cell):
    """(rows, columns) of an array named sram_RxC, or sram_RxC with the compiler's tag of six sizes."""
    match = re.fullmatch(r"sram_(\d+)x(\d+)(?:(?:_\d+){6})?", cell)
    if not match:
        raise MeasureError(f"{cell} is not named sram_RxC")
    return int(match[1]), int(match[2])


def verdict(ratio):
    """'met' or 'unmet' against the specification's 2x."""
    return "met" if ratio >= SPEC_RATIO else "unmet"


def measure(header, netlist, cell, gds_folder, vdd, folder, style="extracted", biases=BIASES, shape=None):
    """Run the bench on one netlist of sram_RxC and return its readings."""
    rows, columns = shape or shape_of(cell)
    nodes = storage_nodes(rows, columns)
    ports, _ = subcircuit_lines(netlist, cell)
    if style == "extracted":
        check_cross_coupled(netlist, cell, nodes)
    try:
        wells = block_wells(gds_folder, cell)
    except LayoutProblem as error:
        raise MeasureError(str(error)) from None
    text = deck(header, Path(netlist).resolve(), cell, ports, vdd, wells, nodes, style, biases)
    output = ngspice.run(folder, DECK, text, OUTPUT)
    return read_output(output, biases, nodes, style, vdd)


def _biases():
    """The biases of a run: LEAKAGE_BIASES, in V with spaces between them, or 0 and -0.6 V."""
    text = os.environ.get("LEAKAGE_BIASES", "").split()
    if not text:
        return BIASES
    values = tuple(number(word, "LEAKAGE_BIASES") for word in text)
    if 0 not in values:
        raise MeasureError("LEAKAGE_BIASES must hold 0, the reference")
    return values


def bench(argv=None):
    """The signoff command: run in $SIGNOFF_DIR on $SIGNOFF_NETLIST with $SIGNOFF_HEADER, and print the figures."""
    parser = argparse.ArgumentParser(prog="eisberg.benches.leakage", description=__doc__)
    parser.add_argument("gds", help="folder of the block's GDS files, for its wells")
    parser.add_argument("cell", help="the array, sram_RxC")
    parser.add_argument("--style", choices=("extracted", "schematic"), default="extracted",
                        help="the netlist's naming of the storage nodes, as signoff extract or the netlister writes it")
    args = parser.parse_args(argv)
    try:
        require_signoff("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        biases = _biases()
        print(f"leakage: {args.cell} at {os.environ.get('SIGNOFF_CORNER', 'its corner')}, VPW "
              f"{', '.join(f'{bias:g}' for bias in biases)} V, in {os.environ['SIGNOFF_DIR']}", flush=True)
        readings = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], args.cell, args.gds, vdd,
                           os.environ["SIGNOFF_DIR"], style=args.style, biases=biases)
        rows, columns = shape_of(args.cell)
        figures = summary(readings, rows * columns)
    except MeasureError as error:
        print(f"leakage: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(bench())
