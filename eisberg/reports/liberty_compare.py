"""The Liberty figures that signoff does not simulate again, each held to a hand sum or a second simulation."""
import argparse
import re
import sys
from pathlib import Path

from eisberg.benches import characterise, leakage_dac
from eisberg.benches.leakage import shape_of, storage_nodes
from eisberg.spice import corners
from eisberg.spice.readers import MeasureError
from eisberg.views import liberty

# Tolerances: the stepped run against a fresh one, a capacitance against its hand sum, and a leakage
# against the sign-off run's leakage deck
STEPPED = 0.01
HAND = 0.30
LEAKAGE = 0.05

HAND_CORNER = "tt_27_1v80"
LEAKAGE_ARRAY = "sram_16x16"
LEAKAGE_CORNERS = ("ff_125_1v98", "tt_27_1v80")
DAC_CORNER = "ff_125_1v98"

# Code 31 ties OUT to VNEG; code 16's string current stands for every code from 1 to 30
DAC_CODES = (31, 16)
VDD = 1.8
VNEG = -0.6

# Gate parameters at tt from the kit's continuous models (libs.tech/combined/continuous/models_fet.spice):
# oxide thickness (toxe), overlap per side (cgso) and the capacitance length offset (dlc), in m and F/m.
# nshort_model.32 gives the nfet_01v8, pshort_model.37 the pfet_01v8 and phv_model.25 the pfet_g5v0d10v5.
GATES = {"sky130_fd_pr__nfet_01v8": (4.148e-9, 2.449068e-10, 9.87908e-9),
         "sky130_fd_pr__pfet_01v8": (4.23e-9, 5.248925e-11, -3e-9),
         "sky130_fd_pr__pfet_g5v0d10v5": (1.175e-8, 1.94171e-10, 4.4983e-8)}

# A channel forms over the part of the swing beyond a round threshold: 0.5 V for thin oxide, 1.0 V for thick
THRESHOLDS = {"sky130_fd_pr__nfet_01v8": 0.5, "sky130_fd_pr__pfet_01v8": 0.5, "sky130_fd_pr__pfet_g5v0d10v5": 1.0}

# The nfet_01v8's n+ junction to the p-well (nshort_model.32): area, side and gate-edge parts, each
# (capacitance at 0 V in F/m2 or F/m, built-in voltage, grading)
JUNCTION = ((1.35e-3, 0.729, 0.44), (3.67354204e-11, 0.2, 9e-4), (2.38232788e-10, 0.95578, 0.8))
EPSILON_OX = 3.9 * 8.854e-12


def read_library(path):
    """{cell: {"area", "capacitance": {pin: pF}, "leakage": {condition or "": nW}}} of a Liberty file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    text = path.read_text()
    cells = {}
    for match in re.finditer(r"^  cell \((\w+)\) \{\n(.*?)^  \}", text, re.MULTILINE | re.DOTALL):
        body = match.group(2)
        area = re.search(r"^    area : ([\d.eE+-]+);", body, re.MULTILINE)
        if not area:
            raise MeasureError(f"{path}: cell {match.group(1)} has no area")
        capacitance = {}
        for pin, block in re.findall(r"^    pin \((\w+)\) \{\n(.*?)^    \}", body, re.MULTILINE | re.DOTALL):
            value = re.search(r"capacitance : ([\d.eE+-]+);", block)
            if value:
                capacitance[pin] = float(value.group(1))
        leakage = {}
        for group in re.findall(r"leakage_power \(\) \{\n(.*?)\n    \}", body, re.DOTALL):
            condition = re.search(r'when : "([^"]*)";', group)
            value = re.search(r"value : ([\d.eE+-]+);", group)
            if not value:
                raise MeasureError(f"{path}: a leakage group of {match.group(1)} has no value")
            leakage[condition.group(1) if condition else ""] = float(value.group(1))
        cells[match.group(1)] = {"area": float(area.group(1)), "capacitance": capacitance, "leakage": leakage}
    if not cells:
        raise MeasureError(f"{path}: no cell")
    return cells


def relative(found, reference):
    """found over reference, less 1."""
    if reference == 0:
        raise MeasureError("a reference of 0 cannot be compared")
    return found / reference - 1


def stepped_against_fresh(stepped, fresh, tolerance=STEPPED):
    """Problems of a stepped point's figures against a fresh run's, every figure of either side."""
    problems = []
    for name in sorted(set(stepped) | set(fresh)):
        if name not in stepped or name not in fresh:
            problems.append(f"{name}: given by one run only")
            continue
        gap = relative(stepped[name], fresh[name])
        if abs(gap) > tolerance:
            problems.append(f"{name}: stepped {stepped[name]:.6g}, fresh {fresh[name]:.6g}, {gap:+.2%} apart")
    return problems


def _elements(netlist):
    lines = re.sub(r"\n\+", " ", Path(netlist).read_text()).splitlines()
    return [line.split() for line in lines if line.strip() and not line.startswith("*")]


def junction_charge(area, side, gate_edge, low, high):
    """The charge in C that an n+ junction takes between reverse voltages low and high."""
    total = 0.0
    for size, (capacitance, built_in, grading) in zip((area, side, gate_edge), JUNCTION):
        def charge(volts):
            return capacitance * size * built_in / (1 - grading) * (1 + volts / built_in) ** (1 - grading)
        total += charge(high) - charge(low)
    return total


def hand_capacitance(netlist, net, levels, vdd, vpw):
    """The hand sum in fF of a net's capacitance over a full swing: the extracted capacitors on it, each gate
    on it (its two overlaps, and its oxide over the channel where one forms over the swing), and each
    nfet_01v8 diffusion on it (its junction to the p-well, and its gate overlap).

    levels gives the nets that stay at 0 V or VDD; a channel forms in an nfet with a terminal at 0 V and
    in a pfet with a terminal at VDD.
    """
    total, found = 0.0, False
    for fields in _elements(netlist):
        name = fields[0].lower()
        if name.startswith("c") and net in fields[1:3]:
            total += float(fields[3])
            found = True
        if not name.startswith("x"):
            continue
        if len(fields) < 6 or "fet" not in fields[5]:
            if net in fields[1:-1]:
                raise MeasureError(f"{netlist}: {fields[0]} on {net} is no transistor")
            continue
        drain, gate, source, _body, model = fields[1:6]
        sizes = {key: float(value) for key, value in (field.split("=") for field in fields[6:])}
        width, length = sizes["w"] * 1e-6, sizes["l"] * 1e-6
        if gate == net:
            if model not in GATES:
                raise MeasureError(f"{netlist}: no gate parameters for {model}")
            oxide, overlap, offset = GATES[model]
            total += 2 * overlap * width
            rail = 0.0 if "nfet" in model else vdd
            if levels.get(drain) == rail or levels.get(source) == rail:
                share = max(0.0, vdd - THRESHOLDS[model]) / vdd
                total += EPSILON_OX / oxide * width * (length - 2 * offset) * share
            found = True
        for terminal, key in ((drain, "d"), (source, "s")):
            if terminal != net:
                continue
            if model != "sky130_fd_pr__nfet_01v8":
                raise MeasureError(f"{netlist}: no junction parameters for {model}")
            area, perimeter = sizes[f"a{key}"] * 1e-12, sizes[f"p{key}"] * 1e-6
            total += junction_charge(area, perimeter - width, width, -vpw, vdd - vpw) / vdd
            total += GATES[model][1] * width
            found = True
    if not found:
        raise MeasureError(f"{netlist}: nothing lies on {net}")
    return total * 1e15


def array_levels(rows, columns, vdd=VDD):
    """The nets of sram_RxC that hold still while one line swings: supplies, bit lines and the checkerboard."""
    levels = {"VDD": vdd, "VSS": 0.0, "VNW": vdd}
    levels.update({f"BL{column}": vdd for column in range(columns)})
    levels.update({f"BLB{column}": vdd for column in range(columns)})
    for node in storage_nodes(rows, columns):
        first, second = (probe.removeprefix("xdut.") for probe in node.probes("extracted"))
        levels[first], levels[second] = (vdd, 0.0) if node.high else (0.0, vdd)
    return levels


def check_hand(found_ff, hand_ff, what, tolerance=HAND):
    """A problem line where the Liberty capacitance lies past tolerance from the hand sum, else None."""
    gap = relative(found_ff, hand_ff)
    if abs(gap) > tolerance:
        return f"{what}: Liberty {found_ff:.3f} fF, hand sum {hand_ff:.3f} fF, {gap:+.1%} apart"
    return None


def array_power_nw(reading, vdd, vneg=VNEG):
    """The array's power in nW at the leakage deck's bias point, counted by the characterisation's rule."""
    return characterise.power_nw(reading["current"], vdd, vneg)


def dac_power_nw(reading, vdd, code, last=31):
    """The DAC's own power in nW at one code of the leakage deck, counted by the Liberty writer's rule, which
    at the last code takes the array's current into OUT out of VNEG's."""
    current = {name: abs(value) * 1e9 for name, value in reading["current"].items()}
    row = {"vdd_na": current["DACVDD"], "vneg_na": current["VNEG"], "load_na": current["TODAC"],
           "pwell_na": current["DACPWELL"], "nwell_na": current["DACNWELL"]}
    return liberty.dac_power_nw(row, vdd, last=code == last)


def check_leakage(found_nw, second_nw, what, tolerance=LEAKAGE):
    gap = relative(found_nw, second_nw)
    if abs(gap) > tolerance:
        return f"{what}: Liberty {found_nw:.4g} nW, second simulation {second_nw:.4g} nW, {gap:+.1%} apart"
    return None


def compare(lib, inputs, fresh=None, limits=liberty.LIMITS):
    """Rows of (what, Liberty, second, unit) and problem lines of every comparison, from the libraries in lib
    and the files that eisberg.views.liberty collect copied into inputs. fresh names the corner of the fresh
    run, whose figures only make lib has."""
    rows, problems = [], []
    inputs = Path(inputs)

    # Hold the stepped point to its fresh run
    if fresh:
        stepped = liberty.gather(inputs / "array" / LEAKAGE_ARRAY)
        again = liberty.gather(inputs / "fresh" / LEAKAGE_ARRAY)
        if fresh not in stepped or fresh not in again:
            raise MeasureError(f"no stepped or no fresh figures at {fresh}")
        problems += stepped_against_fresh(stepped[fresh], again[fresh])
        rows.append((f"{LEAKAGE_ARRAY} counted current at {fresh}, stepped and fresh", stepped[fresh]["counted_na"],
                     again[fresh]["counted_na"], "nA"))

    # Hold WL0 and BL0 of every array and B0 of the DAC to their hand sums
    cells = read_library(Path(lib) / HAND_CORNER / liberty.LIBRARY)
    vpw = -0.6
    pins = [(array, pin, array_levels(*shape_of(array))) for array in liberty.ARRAYS for pin in ("WL0", "BL0")]
    pins.append((liberty.DAC, "B0", {"VDD": VDD, "VSS": 0.0}))
    for cell, pin, levels in pins:
        if pin not in cells.get(cell, {}).get("capacitance", {}):
            raise MeasureError(f"{lib}: no capacitance of {cell} {pin} at {HAND_CORNER}")
        found = cells[cell]["capacitance"][pin] * 1000
        hand = hand_capacitance(inputs / "netlists" / f"{cell}.spice", pin, levels, VDD, vpw)
        rows.append((f"{cell} {pin} at {HAND_CORNER}, hand sum", found, hand, "fF"))
        problems.append(check_hand(found, hand, f"{cell} {pin}"))

    # Hold the array's leakage and two DAC codes to the sign-off run's leakage deck
    nodes = storage_nodes(*shape_of(LEAKAGE_ARRAY))
    locked = corners.locked(limits)
    for corner in LEAKAGE_CORNERS:
        vdd = locked[corner]["vdd"]
        readings = leakage_dac.read_output(inputs / "leakage" / f"{corner}.log", nodes, vdd)
        cells = read_library(Path(lib) / corner / liberty.LIBRARY)
        found = cells.get(LEAKAGE_ARRAY, {}).get("leakage", {}).get("")
        if found is None:
            raise MeasureError(f"{lib}: no leakage of {LEAKAGE_ARRAY} at {corner}")
        second = array_power_nw(readings["bias"], vdd)
        rows.append((f"{LEAKAGE_ARRAY} leakage at {corner}, leakage deck", found, second, "nW"))
        problems.append(check_leakage(found, second, f"{LEAKAGE_ARRAY} at {corner}"))
        if corner != DAC_CORNER:
            continue
        for code in DAC_CODES:
            condition = liberty.when(5, code)
            if condition not in cells.get(liberty.DAC, {}).get("leakage", {}):
                raise MeasureError(f"{lib}: no leakage of {liberty.DAC} at code {code} at {corner}")
            found = cells[liberty.DAC]["leakage"][condition]
            second = dac_power_nw(readings[f"code{code}"], vdd, code)
            rows.append((f"{liberty.DAC} code {code} leakage at {corner}, leakage deck", found, second, "nW"))
            problems.append(check_leakage(found, second, f"{liberty.DAC} code {code} at {corner}"))
    return rows, [problem for problem in problems if problem]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.liberty_compare", description=__doc__)
    parser.add_argument("--lib", default=liberty.FOLDER)
    parser.add_argument("--inputs", default="build/lib/inputs", help="the folder that eisberg.views.liberty collect wrote")
    parser.add_argument("--fresh", help="the corner of make lib's fresh run, whose stepped point is held to it")
    args = parser.parse_args(argv)
    try:
        rows, problems = compare(args.lib, args.inputs, args.fresh)
    except MeasureError as error:
        print(f"liberty compare: {error}", file=sys.stderr)
        return 1
    for what, found, second, unit in rows:
        print(f"liberty compare: {what}: {found:.5g} against {second:.5g} {unit}")
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"liberty compare: {len(rows)} comparisons, {len(problems)} past their tolerance")
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
