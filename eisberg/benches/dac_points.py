"""Operating points of the bias DAC at each code, unloaded, with its supply and well currents."""
import os
import re
from pathlib import Path

from eisberg.benches.leakage import NWELL_DIODE, NWELL_MODEL, NWELL_PARAMETERS, subcircuit_lines
from eisberg.benches.wells import PWELL_DIODE, supply_wells
from eisberg.checks.blocks import LayoutProblem, flat_layout
from eisberg.primitives.resistors import tap_name
from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError, number, tagged_lines

VNEG = -0.6
DECK = "points.sp"
OUTPUT = "points.out"
SOURCES = ("VDD", "VNEG", "VSS")
WELLS = ("PWELL", "NWELL")
LINE = re.compile(r"^dac (code|out|tap|current) (\S+)(?: +(\S+))?\s*$")


def bits_of(cell):
    """The resolution of a DAC named dac_Nb."""
    match = re.fullmatch(r"dac_(\d)b(?:_l\d+)?", cell)
    if not match:
        raise MeasureError(f"{cell} is not named dac_Nb")
    return int(match[1])


def tap_names(bits):
    return [tap_name(index, 2 ** bits - 1) for index in range(2 ** bits)]


def port_net(port):
    """The bench net that a port of the DAC joins."""
    if re.fullmatch(r"B\d", port):
        return port.lower()
    if port in ("OUT", "VDD", "VSS", "VNEG"):
        return port.lower()
    raise MeasureError(f"port {port} of the DAC is not one that the bench drives")


def well_lines(wells, vdd, vneg=VNEG):
    """The DAC's well diodes, each read at its cathode: the p-well to its dnwell on VSS, whose anode
    takes a source of its own at VNEG's voltage because the kit's well diodes have about 1e-9 ohm in
    series with their anode, and the n-wells at VDD to the substrate."""
    pwell, nwell = wells
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    return [f".include {root / NWELL_MODEL}", ".param " + " ".join(NWELL_PARAMETERS),
            f"Vpwell_anode pwell_a 0 {vneg:g}", "Vpwell vss pwell_k 0",
            f"Xpwell pwell_a pwell_k {PWELL_DIODE} area={pwell.area:.4f} perim={pwell.edge:.4f}",
            f"Vnwell nwell_k 0 {vdd:g}", f"Dnwell 0 nwell_k {NWELL_DIODE} area={nwell.area:.4f} pj={nwell.edge:.4f}"]


def deck(header, netlist, cell, ports, vdd, codes, wells, vneg=VNEG):
    """The deck: the DAC unloaded, its well diodes, and one operating point a code. The taps are
    nets of the top cell, so both the extracted netlist and the schematic name them alike."""
    bits = bits_of(cell)
    lines = [f"* operating points of {cell}, written by eisberg.benches.dac_points",
             f".include {header}", f".include {netlist}", ".option gmin=1e-15",
             f"Xdut {' '.join(port_net(port) for port in ports)} {cell}",
             f"Vvdd vdd 0 {vdd:g}", f"Vvneg vneg 0 {vneg:g}", "Vvss vss 0 0",
             *(f"Vb{bit} b{bit} 0 0" for bit in range(bits)), *well_lines(wells, vdd, vneg),
             ".control", "set num_threads=1"]
    taps = tap_names(bits)
    for code in codes:
        for bit in range(bits):
            lines.append(f"alter vb{bit} dc = {vdd if code >> bit & 1 else 0:g}")
        lines += ["op", f"echo \"dac code {code}\"", "let f = v(out)", "echo \"dac out OUT $&f\""]
        for tap in taps:
            lines += [f"let f = v(xdut.{tap.lower()})",
                      f"echo \"dac tap {tap} $&f\""]
        for source in SOURCES:
            lines += [f"let f = i(v{source.lower()})", f"echo \"dac current {source} $&f\""]
        for well in WELLS:
            lines += [f"let f = i(v{well.lower()})", f"echo \"dac current {well} $&f\""]
        lines.append("destroy all")
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_output(path, codes, bits):
    """{code: {"out": V, "tap": {name: V}, "current": {source or well: A}}} from the printed lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    taps = tap_names(bits)
    expected = {"out": ("OUT",), "tap": taps, "current": (*SOURCES, *WELLS)}
    found, code = {}, None
    for where, match in tagged_lines(path, "dac ", LINE):
        kind, name, text = match.groups()
        if kind == "code":
            code = int(number(name, where))
            if code in found:
                raise MeasureError(f"{where}: code {code} is printed twice")
            found[code] = {"out": {}, "tap": {}, "current": {}}
            continue
        if code is None:
            raise MeasureError(f"{where}: a figure comes before the first code")
        if name not in expected[kind]:
            raise MeasureError(f"{where}: unknown {kind} '{name}'")
        if name in found[code][kind]:
            raise MeasureError(f"{where}: the {kind} {name} is printed twice at code {code}")
        found[code][kind][name] = number(text, where)
    for code in codes:
        if code not in found:
            raise MeasureError(f"{path}: no figures at code {code}")
        for kind, names in expected.items():
            missing = [name for name in names if name not in found[code][kind]]
            if missing:
                raise MeasureError(f"{path}: no {kind} line at code {code} for {', '.join(missing[:4])}")
    return {code: {"out": found[code]["out"]["OUT"], "tap": found[code]["tap"], "current": found[code]["current"]}
            for code in codes}


def selection_errors(points, bits):
    """{code: OUT less the voltage of the tap that the code names, in V}."""
    taps = tap_names(bits)
    return {code: point["out"] - point["tap"][taps[code]] for code, point in points.items()}


def currents(point):
    """The DAC's drawn current at one code in A: its devices from VDD and VNEG, its p-well to
    dnwell junction and its n-wells at VDD, each apart."""
    current = point["current"]
    return {"devices": abs(current["VDD"]) + abs(current["VNEG"]), "pwell": abs(current["PWELL"]),
            "nwell": abs(current["NWELL"])}


def dac_wells(gds_folder, cell):
    """The DAC's p-well island and its n-wells, from the built GDS files."""
    try:
        return supply_wells(flat_layout(gds_folder, cell), cell)
    except LayoutProblem as error:
        raise MeasureError(str(error)) from None


def measure(header, netlist, cell, gds_folder, vdd, folder, codes=None):
    """Run the deck on one netlist of the DAC and return its points."""
    bits = bits_of(cell)
    codes = list(range(2 ** bits)) if codes is None else list(codes)
    ports, _ = subcircuit_lines(netlist, cell)
    wells = dac_wells(gds_folder, cell)
    text = deck(header, Path(netlist).resolve(), cell, ports, vdd, codes, wells)
    output = ngspice.run(folder, DECK, text, OUTPUT)
    return read_output(output, codes, bits)
