"""The DAC bench: loaded linearity of the extracted DAC, its code steps and its device voltages."""
import argparse
import csv
import os
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eisberg.benches import dac_linearity
from eisberg.benches.dac_points import VNEG, bits_of, port_net, tap_names, dac_wells, well_lines
from eisberg.benches.leakage import subcircuit_lines
from eisberg.benches.shifter import LIMIT_STEPS, STEP_NS, STEPS, flip_step
from eisberg.primitives.hv import NFET_HV, PFET_HV
from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError, number, print_figures, read_table, require_signoff
from eisberg.tech import NFET, PFET

DECK = "dac.sp"
OUTPUT = "dac.out"
LOAD_TABLE = "benches/pwell-load.csv"
GDS = "build/gds"
SOURCES = ("VDD", "VNEG", "PWELL", "NWELL")
CODE_COLUMNS = ["code", "model_v", "transistor_v", "error_mv", "static_ua", "vdd_na", "vneg_na", "load_na", "pwell_na",
                "nwell_na"]
TEST_CURRENT = 1e-7
MODEL_TOLERANCE_LSB = 0.05
LINE = re.compile(r"^dac (read|tree|code|tap|out|current) (\S+)(?: +(\S+))?\s*$")

# The string's dummy segments float by design, and their nodes leave the operating point's matrix
# singular, so that ngspice's gmin and source stepping fail and the point it gives is not a solution.
# 1000 TOhm from every node to ground closes them. ngspice adds it to the kit models' inner nodes as
# well, and at 1 TOhm those drew about 0.6 nA from VDD and VNEG together at tt, 27 C and code 31,
# two hundred times the DAC's own current there; the default gmin of 1e-12 S would add 0.05 nA more.
SHUNT = (*ngspice.SHUNT, ".option gmin=1e-15")
NODE = re.compile(r"^(\S+) = (\S+)$")

# The steps of the transient: 0 to full scale, back, and across the middle carry, each bit from its opposite state
def transitions(bits):
    full, middle = 2 ** bits - 1, 2 ** (bits - 1)
    return ((0, full), (full, 0), (middle - 1, middle))


@dataclass(frozen=True)
class Rating:
    """The largest voltage across a device's terminals, and the range of its body less each diffusion."""
    terminals: float
    body: tuple


# The terminal bound of a thin device is the specification's highest supply, and of a thick one the
# V_GS of 5.5 V that the SkyWater SKY130 PDK documentation's Device Details give for the 5.0V/10.5V
# FETs. Every body junction is a junction diode, which the Diodes section of the same Device Details
# rates at 0 to 5.0 V. A diffusion may therefore sit up to 5.0 V reverse from its body, and none may
# forward-bias it.
JUNCTION = 5.0
RATINGS = {NFET: Rating(1.98, (-JUNCTION, 0.0)), PFET: Rating(1.98, (0.0, JUNCTION)),
           NFET_HV: Rating(5.5, (-JUNCTION, 0.0)), PFET_HV: Rating(5.5, (0.0, JUNCTION))}

# ngspice solves node voltages to vntol, 1 uV, so a voltage that lies within it of a bound is at it
RESOLUTION = 1e-6


def check_codes(bits):
    """The codes whose transistor-level outputs must agree with the model: both end steps and each
    major carry."""
    full = 2 ** bits - 1
    codes = {0, 1, full - 1, full}
    for quarter in range(1, 4):
        carry = quarter * 2 ** (bits - 2)
        codes |= {carry - 1, carry}
    return sorted(codes)


def devices_of(netlist, cell):
    """(name, model, {terminal: net}) of every fet in the extracted cell, its nets as bench nodes."""
    ports, body = subcircuit_lines(netlist, cell)
    found = []
    for fields in body:
        if fields[0][0] not in "xXmM" or len(fields) < 6:
            continue
        model = fields[5]
        if model not in RATINGS:
            continue
        nets = {}
        for terminal, net in zip(("d", "g", "s", "b"), fields[1:5]):
            nets[terminal] = port_net(net.upper()) if net.upper() in ports else f"xdut.{net.lower()}"
        found.append((fields[0], model, nets))
    if not found:
        raise MeasureError(f"{netlist}: {cell} holds no fet that the device check knows")
    return found


def voltage_problems(devices, voltages, where):
    """Every device voltage past its rating at one operating point, as printable lines."""
    problems = []
    for name, model, nets in devices:
        missing = [net for net in nets.values() if net not in voltages]
        if missing:
            raise MeasureError(f"{where}: no voltage of {', '.join(missing)} for {name}")
        v = {terminal: voltages[net] for terminal, net in nets.items()}
        rating = RATINGS[model]
        for label, value in (("gate to source", v["g"] - v["s"]), ("gate to drain", v["g"] - v["d"]),
                             ("drain to source", v["d"] - v["s"])):
            if abs(value) > rating.terminals + RESOLUTION:
                problems.append(f"{where}: {name} ({model}) sees {abs(value):.4f} V {label}, over {rating.terminals:g} V")
        low, high = rating.body
        for label, value in (("source", v["b"] - v["s"]), ("drain", v["b"] - v["d"])):
            if not low - RESOLUTION <= value <= high + RESOLUTION:
                problems.append(f"{where}: {name} ({model}) has its body {value:+.4f} V from its {label}, outside "
                                f"{low:+g} to {high:+g} V")
    return problems


def load_source(volts, amps, node="out", switch="v(loadon)"):
    """The behavioural source of the array's p-well current into node, switched by switch unless it is empty."""
    pairs = ", ".join(f"{volt:g}, {amp:.6e}" for volt, amp in zip(volts, amps))
    gate = f"{switch} * " if switch else ""
    return f"Bload 0 {node} i = {gate}pwl(v({node}), {pairs})"


def bit_lines(bits, code, vdd):
    return [f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(bits)]


def deck(header, netlist, cell, ports, vdd, load, bits, wells):
    """The operating points: the string read unloaded at the middle code, then at each code the
    tree's path under a test current and the loaded output with every node and the well diodes' currents."""
    taps = tap_names(bits)
    full = 2 ** bits - 1
    lines = [f"* DAC bench of {cell}, written by eisberg.benches.dac_bench", f".include {header}",
             f".include {netlist}", *SHUNT,
             f"Xdut {' '.join(port_net(port) for port in ports)} {cell}",
             f"Vvdd vdd 0 {vdd:g}", f"Vvneg vneg 0 {VNEG:g}", "Vvss vss 0 0",
             *(f"Vb{bit} b{bit} 0 0" for bit in range(bits)),
             "Vloadon loadon 0 0", "Itest 0 out dc 0", load_source(*load), *well_lines(wells, vdd),
             ".control", "set num_threads=1"]

    # Read every unit and both enables with the load off
    lines += bit_lines(bits, 2 ** (bits - 1), vdd) + ["op", "echo \"dac read string\""]
    for tap in taps:
        lines += [f"let f = v(xdut.{tap.lower()})", f"echo \"dac tap {tap} $&f\""]
    lines += ["let f = i(vvneg)", "echo \"dac current VNEG $&f\"", "destroy all"]
    for code in range(full + 1):
        # Drive a test current into OUT with the load off, for the tree's path
        lines += bit_lines(bits, code, vdd)
        lines += ["alter vloadon dc = 0", f"alter itest dc = {TEST_CURRENT:g}", "op", f"echo \"dac tree {code}\"",
                  f"let f = v(xdut.{taps[code].lower()})", f"echo \"dac tap {taps[code]} $&f\"",
                  "let f = v(out)", "echo \"dac out OUT $&f\"", "destroy all"]

        # Load OUT with the array and print every node
        lines += ["alter itest dc = 0", "alter vloadon dc = 1", "op", f"echo \"dac code {code}\"",
                  "let f = v(out)", "echo \"dac out OUT $&f\""]
        for source in SOURCES:
            lines += [f"let f = i(v{source.lower()})", f"echo \"dac current {source} $&f\""]
        lines += ["echo \"dac nodes\"", "print all",
                  "echo \"dac nodes end\"", "destroy all"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_output(path, bits):
    """The figures of the operating points: {"read": {...}, "tree": {code: (tap, out)}, "codes": {code: {...}}}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    taps = tap_names(bits)
    full = 2 ** bits - 1
    read = {"tap": {}, "current": {}}
    tree, codes, block, in_nodes = {}, {}, None, False
    for index, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        where = f"{path}, line {index}"
        if line == "dac nodes":
            if block is None or block[0] != "code":
                raise MeasureError(f"{where}: nodes before any code")
            in_nodes = True
            continue
        if line == "dac nodes end":
            in_nodes = False
            continue
        if in_nodes:
            match = NODE.match(line.strip())
            if match:
                codes[block[1]]["nodes"][match[1].lower()] = number(match[2], where)
            continue
        if not line.startswith("dac "):
            continue
        match = LINE.match(line)
        if not match:
            raise MeasureError(f"{where}: cannot read '{line}'")
        kind, name, text = match.groups()
        if kind == "read":
            block = ("read", None)
        elif kind in ("tree", "code"):
            code = int(number(name, where))
            if not 0 <= code <= full:
                raise MeasureError(f"{where}: code {code} is outside 0 to {full}")
            block = (kind, code)
            if kind == "code":
                if code in codes:
                    raise MeasureError(f"{where}: code {code} is printed twice")
                codes[code] = {"out": None, "current": {}, "nodes": {}}
            else:
                tree[code] = {}
        elif block is None:
            raise MeasureError(f"{where}: a figure comes before the first block")
        else:
            value = number(text, where)
            if block[0] == "read":
                read["tap" if kind == "tap" else "current"][name] = value
            elif block[0] == "tree":
                tree[block[1]][kind] = value
            elif kind == "out":
                codes[block[1]]["out"] = value
            elif kind == "current":
                codes[block[1]]["current"][name] = value

    # Require every figure of every block
    missing = [tap for tap in taps if tap not in read["tap"]]
    if missing or "VNEG" not in read["current"]:
        raise MeasureError(f"{path}: the string's reading lacks {', '.join(missing[:4]) or 'the VNEG current'}")
    for code in range(full + 1):
        if code not in tree or set(tree[code]) != {"tap", "out"}:
            raise MeasureError(f"{path}: no tree path at code {code}")
        if code not in codes or codes[code]["out"] is None or set(codes[code]["current"]) != set(SOURCES):
            raise MeasureError(f"{path}: no loaded output at code {code}")
        if not codes[code]["nodes"]:
            raise MeasureError(f"{path}: no node voltages at code {code}")
    return {"read": read, "tree": tree, "codes": codes}


def elements(figures, bits):
    """(units, low enable, high enable, tree paths) in ohm from the printed operating points."""
    taps = tap_names(bits)
    voltages = figures["read"]["tap"]
    current = abs(figures["read"]["current"]["VNEG"])
    if current <= 0:
        raise MeasureError("no string current at the middle code")
    units = [(voltages[low] - voltages[high]) / current for low, high in zip(taps, taps[1:])]
    low_enable = (0.0 - voltages[taps[0]]) / current
    high_enable = (voltages[taps[-1]] - VNEG) / current
    tree = [(figures["tree"][code]["out"] - figures["tree"][code]["tap"]) / TEST_CURRENT for code in range(len(taps))]
    return units, low_enable, high_enable, tree


def transient_deck(header, netlist, cell, ports, vdd, load, bits, start, end):
    """A code step from start to end at the first time step, every shifter starting from its opposite state."""
    lines = [f"* DAC code step {start} to {end}, written by eisberg.benches.dac_bench", f".include {header}",
             f".include {netlist}", *SHUNT,
             f"Xdut {' '.join(port_net(port) for port in ports)} {cell}",
             f"Vvdd vdd 0 {vdd:g}", f"Vvneg vneg 0 {VNEG:g}", "Vvss vss 0 0", "Vloadon loadon 0 1", load_source(*load)]
    for bit in range(bits):
        before, after = (vdd if code >> bit & 1 else 0 for code in (start, end))
        lines.append(f"Vb{bit} b{bit} 0 pwl(0 {before:g} {STEP_NS}n {before:g} {STEP_NS * 1.1:g}n {after:g})")
    probes = " ".join(f"v(xdut.s{bit}) v(xdut.sn{bit})" for bit in range(bits))
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              f"tran {STEP_NS}n {STEPS * STEP_NS}n", f"linearize {probes}", f"wrdata step.txt {probes}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def stuck_bits(rows, bits, end, vdd):
    """The bits whose S and SN have not reached within 10% of their rails by the step limit."""
    stuck = []
    for bit in range(bits):
        pairs = [(row[0], row[1 + 2 * bit], row[2 + 2 * bit]) for row in rows]
        step = flip_step(pairs, vdd, VNEG, bool(end >> bit & 1))
        if step is None or step > LIMIT_STEPS:
            stuck.append(bit)
    return stuck


def write_codes(path, outputs, figures, errors, load):
    """Each code's model and transistor-level output, its supply and well currents and the array's
    current that the load source drew into OUT, for doc/ and the datasheet."""
    volts, amps = load
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(CODE_COLUMNS)
        for code, output in enumerate(outputs):
            point = figures["codes"][code]
            current = {name: abs(value) for name, value in point["current"].items()}
            static = current["VDD"] + current["VNEG"]
            drawn = abs(float(np.interp(point["out"], volts, amps)))
            writer.writerow([code, f"{output:.7f}", f"{point['out']:.7f}", f"{errors[code] * 1e3:.4f}",
                             f"{static * 1e6:.5f}", *(f"{current[name] * 1e9:.5f}" for name in SOURCES[:2]),
                             f"{drawn * 1e9:.5f}", *(f"{current[name] * 1e9:.5f}" for name in SOURCES[2:])])


def measure(header, netlist, cell, vdd, corner, folder, table=LOAD_TABLE, gds=GDS):
    """Run every part of the bench on one netlist; returns (figures, problems)."""
    bits = bits_of(cell)
    ports, _ = subcircuit_lines(netlist, cell)
    load = dac_linearity.read_load(table, corner)
    wells = dac_wells(gds, cell)
    netlist = Path(netlist).resolve()
    folder = Path(folder)
    output = ngspice.run(folder, DECK, deck(header, netlist, cell, ports, vdd, load, bits, wells), OUTPUT)
    figures = read_output(output, bits)

    # Model every code from the series elements and compare the codes where the enables and carries act
    units, low, high, tree = elements(figures, bits)
    outputs = dac_linearity.path_outputs(units, low, high, tree, load, VNEG)
    inl, dnl, lsb = dac_linearity.output_linearity(outputs)
    measured = np.array([figures["codes"][code]["out"] for code in range(len(outputs))])
    gaps = {code: abs(outputs[code] - measured[code]) / abs(lsb) for code in check_codes(bits)}
    problems = [f"code {code}: the model gives {outputs[code] * 1e3:.4f} mV and the transistors {measured[code] * 1e3:.4f} "
                f"mV, {gap:.3f} LSB apart, over {MODEL_TOLERANCE_LSB} LSB" for code, gap in gaps.items()
                if gap > MODEL_TOLERANCE_LSB]

    # Check every device's voltages at every code
    devices = devices_of(netlist, cell)
    for code, point in figures["codes"].items():
        voltages = dict(point["nodes"])
        voltages.update({"vdd": vdd, "vneg": VNEG, "vss": 0.0, "out": point["out"]})
        voltages.update({f"b{bit}": vdd if code >> bit & 1 else 0.0 for bit in range(bits)})
        problems += voltage_problems(devices, voltages, f"code {code}")

    # Step the code, every shifter from its opposite state
    stuck = set()
    for start, end in transitions(bits):
        run = folder / f"step_{start}_{end}"
        ngspice.run(run, "step.sp", transient_deck(header, netlist, cell, ports, vdd, load, bits, start, end), "step.out")
        columns = [f"v(xdut.{kind}{bit})" for bit in range(bits) for kind in ("s", "sn")]
        stuck |= set(stuck_bits(read_table(run / "step.txt", columns), bits, end, vdd))

    ideal = VNEG * np.arange(len(outputs)) / (len(outputs) - 1)
    errors = outputs - ideal
    write_codes(folder / "codes.csv", outputs, figures, errors, load)
    statics = [abs(point["current"]["VDD"]) + abs(point["current"]["VNEG"]) for point in figures["codes"].values()]
    worst_unit = int(np.argmax(np.abs(dnl)))
    result = {"inl_lsb": dac_linearity.worst(inl), "dnl_lsb": dac_linearity.worst(dnl),
              "static_ua": max(statics) * 1e6, "error_mv": float(np.max(np.abs(errors))) * 1e3,
              "stuck_bits": len(stuck), "model_gap_lsb": max(gaps.values()), "worst_dnl_step": worst_unit + 1}
    return result, problems


def bench(argv=None):
    """The signoff command: run in $SIGNOFF_DIR on $SIGNOFF_NETLIST with $SIGNOFF_HEADER, and print the figures."""
    parser = argparse.ArgumentParser(prog="eisberg.benches.dac_bench", description=__doc__)
    parser.add_argument("cell", help="the DAC, dac_Nb")
    parser.add_argument("--table", default=LOAD_TABLE, help="the p-well current table of the array")
    parser.add_argument("--gds", default=GDS, help="the folder of the built GDS files, for the DAC's wells")
    args = parser.parse_args(argv)
    try:
        require_signoff("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_CORNER")
        vdd = number(os.environ["SIGNOFF_VDD"], "SIGNOFF_VDD")
        corner = os.environ["SIGNOFF_CORNER"]
        print(f"dac: {args.cell} at {corner}, VNEG {VNEG:g} V, in {os.environ['SIGNOFF_DIR']}", flush=True)
        figures, problems = measure(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], args.cell, vdd,
                                    corner, os.environ["SIGNOFF_DIR"], args.table, args.gds)
    except MeasureError as error:
        print(f"dac: {error}", file=sys.stderr)
        return 1
    if problems:
        for line in problems[:20]:
            print(f"dac: {line}", file=sys.stderr)
        print(f"dac: {len(problems)} problems", file=sys.stderr)
        return 1
    print(f"dac: the largest DNL is the step to code {figures.pop('worst_dnl_step')}")
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(bench())
