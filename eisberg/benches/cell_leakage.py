"""Standby leakage of one bitcell at ff and 125 C."""
import argparse
import os
import re
import sys
from pathlib import Path

from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError, number, tagged_lines
from eisberg.spice.rst import simple_table

DECK = Path(__file__).resolve().parents[2] / "benches" / "cell_leakage.sp"
MODELS = "sky130A/libs.tech/combined/sky130.lib.spice"
CORNER = "ff"
TEMPERATURE = 125
SUPPLIES = (1.62, 1.98)
BIASES = (0.0, -0.6)

PORTS = ("BL", "BLB", "WL", "VDD", "VSS", "VPW", "VNW")
SOURCES = ("VDD", "BL", "BLB", "VNW", "VPW", "VSS", "WL")
GROUNDED = ("VSS", "WL")
VOLTAGES = ("Q", "QB", "VDD", "VPW")
OUTPUT = "leakage.out"
LEAST_SEPARATION = 0.8

LINE = re.compile(r"^leakage (current|voltage) (\S+)(?: +(\S+))?\s*$")


def read_output(path):
    """The currents and voltages that the deck printed, as {"current": {...}, "voltage": {...}}.

    Currents are in A with ngspice's sign, voltages in V. Every source and node must be printed
    once, and Q and QB must end at least 0.8 VDD apart.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {"current": {}, "voltage": {}}
    expected = {"current": SOURCES, "voltage": VOLTAGES}

    # Read the tagged lines
    for where, match in tagged_lines(path, "leakage ", LINE):
        kind, name, text = match.groups()
        if name not in expected[kind]:
            raise MeasureError(f"{where}: unknown {kind} '{name}'")
        if name in found[kind]:
            raise MeasureError(f"{where}: the {kind} of {name} is printed twice")
        if text is None:
            raise MeasureError(f"{where}: the {kind} of {name} has no number, so ngspice did not solve it")
        found[kind][name] = number(text, where)

    # Require every figure
    for kind, names in expected.items():
        missing = [name for name in names if name not in found[kind]]
        if missing:
            raise MeasureError(f"{path}: no {kind} line for {', '.join(missing)}")

    # Refuse a metastable point
    voltage = found["voltage"]
    gap, least_gap = abs(voltage["Q"] - voltage["QB"]), LEAST_SEPARATION * voltage["VDD"]
    if gap < least_gap:
        raise MeasureError(f"{path}: Q at {voltage['Q']:.4g} V and QB at {voltage['QB']:.4g} V lie {gap:.4g} V apart, "
                           f"under 0.8 VDD ({least_gap:.4g} V), so the cell sits at a metastable point")
    return found


def counted_sources(vpw):
    """The sources whose currents count at a p-well bias, by the Leakage study, section The design.

    VPW's source stands in for the negative supply and counts under bias. At VPW 0 V the p-well
    is ground and its current does not count.
    """
    counted = [source for source in SOURCES if source not in GROUNDED]
    if vpw == 0:
        counted.remove("VPW")
    return counted


def counted(reading):
    """The standby current in A: the sum of the magnitudes of the counted sources' currents."""
    currents = reading["current"]
    return sum(abs(currents[source]) for source in counted_sources(reading["voltage"]["VPW"]))


def least(by_bias):
    """The (bias, current) pair of the least current in {bias: current}."""
    if not by_bias:
        raise MeasureError("no bias to pick the least current from")
    return min(by_bias.items(), key=lambda item: item[1])


def ratio(by_bias):
    """The counted current at VPW 0 V over the least counted current, from {bias: current}."""
    if 0 not in by_bias:
        raise MeasureError("the ratio needs a run at VPW 0 V")
    _, lowest = least(by_bias)
    if lowest <= 0:
        raise MeasureError(f"a counted current of {lowest:g} A cannot divide the ratio")
    return by_bias[0] / lowest


def subcircuit_ports(netlist, subcircuit):
    """The ports of a subcircuit as its netlist declares them, upper case."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise MeasureError(f"{netlist}: no such file")
    text = re.sub(r"\n\+", " ", netlist.read_text(errors="replace"))
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == subcircuit.lower():
            return tuple(field.upper() for field in fields[2:])
    raise MeasureError(f"{netlist}: no subcircuit {subcircuit}")


def top_file(netlist, subcircuit, vdd, vpw):
    """The top file that loads the models, the cell and the deck for one point."""
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MODELS
    if not models.is_file():
        raise MeasureError(f"{models}: no such file; set PDK_ROOT to the kit's root")
    return "\n".join([f"standby leakage of {subcircuit}",
                      f".lib {models} {CORNER}",
                      f".temp {TEMPERATURE}",
                      f".include {Path(netlist).resolve()}",
                      f".param vdd={vdd:g} vpw={vpw:g}",
                      f"Xcell {' '.join(PORTS)} {subcircuit}",
                      f".include {DECK}",
                      ".end"]) + "\n"


def run_point(netlist, subcircuit, vdd, vpw, folder):
    """Run the deck for one cell at one supply and bias in its own folder, and read it."""
    if not DECK.is_file():
        raise MeasureError(f"{DECK}: no such file")
    ports = subcircuit_ports(netlist, subcircuit)
    if ports != PORTS:
        raise MeasureError(f"{netlist}: {subcircuit} has ports {' '.join(ports)}, the deck needs {' '.join(PORTS)}")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    reading = read_output(ngspice.run(folder, "top.sp", top_file(netlist, subcircuit, vdd, vpw), OUTPUT))

    # Check that the deck ran at the asked point
    for name, asked in (("VDD", vdd), ("VPW", vpw)):
        if abs(reading["voltage"][name] - asked) > 1e-6:
            raise MeasureError(f"{folder / OUTPUT}: {name} is {reading['voltage'][name]:g} V, asked {asked:g} V")
    return reading


def measure(cells, run_folder, supplies=SUPPLIES, biases=BIASES):
    """One point a dict for each cell, supply and bias, run one after another in folders under run_folder.

    cells holds (label, netlist, subcircuit). Each point has cell, vdd, vpw, current (A, signed),
    counted (A) and ratio.
    """
    points = []
    for index, (label, netlist, subcircuit) in enumerate(cells, start=1):
        for vdd in supplies:
            by_bias, group = {}, []
            for vpw in biases:
                folder = Path(run_folder) / f"{index}_{subcircuit}" / f"vdd{vdd:g}_vpw{vpw:g}"
                print(f"cell_leakage: {label} at {CORNER}, {TEMPERATURE} C, VDD {vdd:g} V, VPW {vpw:g} V in {folder}",
                      flush=True)
                reading = run_point(netlist, subcircuit, vdd, vpw, folder)
                by_bias[vpw] = counted(reading)
                group.append({"cell": label, "vdd": vdd, "vpw": vpw, "current": reading["current"],
                              "counted": by_bias[vpw]})
            for point in group:
                point["ratio"] = ratio(by_bias)
            points += group
    return points


def table(points):
    """The points as an RST simple table, currents in pA, those not counted in parentheses."""
    rows = []
    for point in points:
        counted_here = counted_sources(point["vpw"])
        currents = []
        for source in SOURCES:
            text = f"{abs(point['current'][source]) * 1e12:.1f}"
            currents.append(text if source in counted_here else f"({text})")
        rows.append([point["cell"], f"{point['vdd']:g}", f"{point['vpw']:g}", *currents,
                     f"{point['counted'] * 1e12:.1f}", f"{point['ratio']:.2f}"])
    headers = ["Cell", "Supply (V)", "VPW (V)", *(f"{source} (pA)" for source in SOURCES), "Counted (pA)", "Ratio"]
    return simple_table(headers, rows)


def document(points, run):
    """The generated RST text."""
    title = f"Standby leakage of one bitcell at {CORNER} and {TEMPERATURE} C"
    return "\n".join([".. Generated by python3 -m eisberg.benches.cell_leakage from the runs of the command below.", "",
                      title, "=" * len(title), "",
                      f"Figures of ``{run}``, from benches/cell_leakage.sp.", "",
                      "Each current is the magnitude of a source's current in pA. The counted current sums VDD, BL, BLB "
                      "and VNW, and VPW when it lies below 0 V. A current in parentheses is printed and not counted. "
                      "The ratio is the counted current at VPW 0 V over the least counted current of the cell at that "
                      "supply.", "",
                      table(points)])


def cell(text):
    """A NETLIST:SUBCKT argument as (label, netlist, subcircuit)."""
    netlist, colon, subcircuit = text.rpartition(":")
    if not colon or not netlist or not subcircuit:
        raise argparse.ArgumentTypeError(f"'{text}' should be NETLIST:SUBCKT")
    return text, Path(netlist), subcircuit


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.benches.cell_leakage", description=__doc__)
    parser.add_argument("cells", nargs="+", type=cell, metavar="NETLIST:SUBCKT", help="a cell's netlist and subcircuit")
    parser.add_argument("--run-folder", required=True, help="folder that holds one folder for each run")
    parser.add_argument("--out", help="the document to write")
    parser.add_argument("--run", help="the command and commit that made the figures, required with --out")
    args = parser.parse_args(argv)
    if args.out and not args.run:
        parser.error("--out needs --run")
    try:
        points = measure(args.cells, args.run_folder)
    except MeasureError as error:
        print(f"cell_leakage: {error}", file=sys.stderr)
        return 1
    print(table(points))
    if args.out:
        Path(args.out).write_text(document(points, args.run) + "\n")
        print(f"cell_leakage: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
