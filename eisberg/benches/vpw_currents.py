"""The array's p-well current at one bias, broken into its nfets' body currents and the p-well diode."""
import argparse
import os
import re
import sys
from pathlib import Path

from eisberg.benches.leakage import GMIN, OUTPUT, deck, shape_of, storage_nodes, read_output, subcircuit_lines
from eisberg.benches.wells import block_wells
from eisberg.checks.blocks import LayoutProblem
from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError, number, print_figures, printed_figures, require_signoff, tagged_lines
from eisberg.spice.rst import simple_table

BIAS = -0.6
DECK = "currents.sp"
NFETS = ("xpdl", "xaxl", "xpdr", "xaxr")
PARAMETERS = ("ibd", "ibs", "igidl", "igisl", "isub", "igb", "vbs", "vds")
PARTS = ("junction", "gmin", "gidl", "channel", "gate")
TOLERANCE = 0.05
LINE = re.compile(r"^device (\S+)\.(\S+) (\S+) (\S+)\s*$")
ROWS = (("vpw_pa", "Out of VPW, by the bench", "pA"), ("junction_pa", "nfet junctions", "pA"),
        ("gmin_pa", "gmin across the junctions", "pA"), ("channel_pa", "channel (isub)", "pA"),
        ("gidl_pa", "GIDL (igidl, igisl)", "pA"), ("gate_pa", "gate to body (igb)", "pA"),
        ("devices_pa", "Sum of the nfets", "pA"), ("closure", "Sum over the bench's reading", ""),
        ("pwell_pa", "p-well diode, read on its own", "pA"), ("active_fa", "One active cell", "fA"),
        ("active_edge_fa", "One active row's edge cell", "fA"), ("dummy_fa", "One dummy cell", "fA"),
        ("dummy_edge_fa", "One dummy row's edge cell", "fA"))


def kinds(rows, columns):
    """{kind: (instance, count)} of the cells of sram_RxC that hold nfets on VPW: one instance of
    each kind, in the schematic's names, and how many the array holds."""
    return {"active": ("xrow0.xbit0", rows * columns), "active_edge": ("xrow0.xendl", 2 * rows),
            "dummy": ("xdummyb.xbit0", 2 * columns), "dummy_edge": ("xdummyb.xendl", 4)}


def probe_lines(cells):
    """Control lines that print the BSIM4 body currents and voltages of each kind's four nfets."""
    lines = []
    for kind, (instance, _) in cells.items():
        for nfet in NFETS:
            for parameter in PARAMETERS:
                vector = f"@m.xdut.{instance}.{nfet}.msky130_fd_pr__nfet_01v8[{parameter}]"
                lines.append(f"echo \"device {kind}.{nfet} {parameter} $&{vector}\"")
    return lines


def read_devices(path, cells):
    """{kind: {nfet: {parameter: value}}} from the printed device lines; every one must be there once."""
    found = {kind: {nfet: {} for nfet in NFETS} for kind in cells}
    for where, match in tagged_lines(path, "device ", LINE):
        kind, nfet, parameter, text = match.groups()
        if kind not in found or nfet not in NFETS or parameter not in PARAMETERS:
            raise MeasureError(f"{where}: unknown device figure {kind}.{nfet} {parameter}")
        if parameter in found[kind][nfet]:
            raise MeasureError(f"{where}: {kind}.{nfet} {parameter} is printed twice")
        found[kind][nfet][parameter] = number(text, where)
    for kind, nfets in found.items():
        for nfet, values in nfets.items():
            missing = [parameter for parameter in PARAMETERS if parameter not in values]
            if missing:
                raise MeasureError(f"{path}: no {', '.join(missing)} of {kind}.{nfet}")
    return found


def body_parts(values, gmin=GMIN):
    """{part: A} flowing out of one nfet's body into VPW. BSIM4 counts gmin across each junction in
    ibd and ibs, so that share is taken out of the junctions and given on its own."""
    vbd = values["vbs"] - values["vds"]
    shunt = -gmin * (values["vbs"] + vbd)
    return {"junction": -(values["ibd"] + values["ibs"]) - shunt, "gmin": shunt,
            "gidl": values["igidl"] + values["igisl"], "channel": values["isub"], "gate": values["igb"]}


def breakdown(devices, cells):
    """{kind: {part: A}} for one cell of each kind, and {part: A} for the whole array."""
    per_cell = {kind: {part: 0.0 for part in PARTS} for kind in cells}
    for kind, nfets in devices.items():
        for values in nfets.values():
            for part, amps in body_parts(values).items():
                per_cell[kind][part] += amps
    array = {part: sum(per_cell[kind][part] * count for kind, (_, count) in cells.items()) for part in PARTS}
    return per_cell, array


def summary(reading, devices, cells):
    """The figures: the bench's VPW and p-well diode currents, the array's parts, and their closure."""
    vpw, pwell = reading["current"]["VPW"], abs(reading["current"]["PWELL"])
    if vpw <= 0:
        raise MeasureError(f"VPW carries {vpw:g} A, not a current out of the p-well")
    per_cell, array = breakdown(devices, cells)
    total = sum(array.values())
    closure = total / vpw
    if abs(closure - 1) > TOLERANCE:
        raise MeasureError(f"the devices' body currents add up to {total * 1e12:.4g} pA against the bench's "
                           f"{vpw * 1e12:.4g} pA out of VPW, outside {TOLERANCE:.0%}")
    figures = {"vpw_pa": vpw * 1e12, "pwell_pa": pwell * 1e12, "devices_pa": total * 1e12, "closure": closure}
    figures.update({f"{part}_pa": amps * 1e12 for part, amps in array.items()})
    figures.update({f"{kind}_fa": sum(parts.values()) * 1e15 for kind, parts in per_cell.items()})
    return figures


def measure(header, netlist, cell, gds_folder, vdd, folder):
    """Run the bench on the schematic of sram_RxC at BIAS and return its figures."""
    netlist = Path(netlist).resolve()
    if ".subckt sram_bitcell " not in netlist.read_text(errors="replace").lower():
        raise MeasureError(f"{netlist} holds no sram_bitcell; the device names need signoff sim --schematic")
    rows, columns = shape_of(cell)
    nodes, cells = storage_nodes(rows, columns), kinds(rows, columns)
    ports, _ = subcircuit_lines(netlist, cell)
    try:
        wells = block_wells(gds_folder, cell)
    except LayoutProblem as error:
        raise MeasureError(str(error)) from None
    text = deck(header, netlist, cell, ports, vdd, wells, nodes, "schematic", (BIAS,), probe_lines(cells))
    output = ngspice.run(folder, DECK, text, OUTPUT)
    reading = read_output(output, (BIAS,), nodes, "schematic", vdd)[BIAS]
    return summary(reading, read_devices(output, cells), cells)


def shown(value, unit):
    """A table cell: a ratio to four decimals, a current to four digits or to the unit."""
    if not unit:
        return f"{value:.4f}"
    return f"{value:.0f}" if abs(value) >= 1000 else f"{value:.4g}"


def table(spec, run):
    """The RST table of every corner's run under spec/currents, one column a corner."""
    folder = Path(spec) / "currents"
    runs = sorted(path for path in folder.glob("*/command.log")) if folder.is_dir() else []
    if not runs:
        raise MeasureError(f"{folder}: no runs of the currents bench")
    columns = {path.parent.name: printed_figures(path) for path in runs}
    for corner, figures in columns.items():
        missing = [name for name, _, _ in ROWS if name not in figures]
        if missing:
            raise MeasureError(f"{folder / corner}: no {', '.join(missing)}")
    rows = [[label + (f" ({unit})" if unit else ""), *(shown(figures[name], unit) for figures in columns.values())]
            for name, label, unit in ROWS]
    title = "The array's p-well current by device"
    return "\n".join([
        ".. Generated by python3 -m eisberg.benches.vpw_currents table from the run below.", "",
        title, "=" * len(title), "",
        f"Figures of ``{run}``, from the bench ``currents`` on the schematic of sram_16x16 in standby with VPW at "
        f"{BIAS:g} V. Each part is the BSIM4 body current of the four nfets of one cell of each kind, times the "
        "number of such cells. gmin is the ngspice gmin of 1e-15 S that BSIM4 puts across each junction.", "",
        simple_table(["Part", *columns], rows), ""])


def main(argv=None):
    """bench: the signoff command, run in $SIGNOFF_DIR on the schematic $SIGNOFF_NETLIST. table: the document."""
    parser = argparse.ArgumentParser(prog="eisberg.benches.vpw_currents", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    bench = commands.add_parser("bench", help="run the bench at signoff's corner and print its figures")
    bench.add_argument("gds", help="folder of the block's GDS files, for its wells")
    bench.add_argument("cell", help="the array, sram_RxC")
    writer = commands.add_parser("table", help="write the table of a signoff sim run")
    writer.add_argument("spec", help="the spec folder of the run, with currents/CORNER")
    writer.add_argument("--run", required=True, help="the command and commit of the run, for the document")
    writer.add_argument("--out", required=True, help="the document to write")
    args = parser.parse_args(argv)
    try:
        if args.command == "table":
            Path(args.out).write_text(table(args.spec, args.run))
            print(f"vpw_currents: wrote {args.out}")
            return 0
        require_signoff("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
        vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        print(f"vpw_currents: {args.cell} at {os.environ.get('SIGNOFF_CORNER', 'its corner')}, VPW {BIAS:g} V, "
              f"in {os.environ['SIGNOFF_DIR']}", flush=True)
        figures = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], args.cell, args.gds, vdd,
                          os.environ["SIGNOFF_DIR"])
    except MeasureError as error:
        print(f"vpw_currents: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
