"""Liberty libraries of the arrays and dac_5b, one a corner, from the characterisation runs and the sign-off run."""
import argparse
import csv
import difflib
import re
import shutil
import sys
import tomllib
from pathlib import Path

from eisberg.spice import corners
from eisberg.spice.readers import MeasureError
from eisberg.views import pins

DAC = "dac_5b"
VNEG = -0.6
LIMITS = "signoff/sram.limits.toml"
DATASHEET = "doc/datasheet.rst"
LIBRARY = "eisberg.lib"
FOLDER = "views/liberty"
VIEWS = "signoff/views.toml"
PENDING = "signoff/pending"
PENDING_KEY = "eisberg:view:liberty"
FAULT = "tests/faults/lib_corner_swapped.patch"

# The arrays and the DAC that the specification asks a Liberty library of
ARRAYS = ("sram_8x8", "sram_16x16", "sram_32x8")
CELLS = ARRAYS + (DAC,)
FIGURES = "figures.csv"
FRESH = "fresh.csv"
CODES = "codes.csv"
CODE_COLUMNS = ("code", "vdd_na", "vneg_na", "load_na", "pwell_na", "nwell_na")

# Rows that restate a row of the specification for an array that its bench does not hold
RESTATED = {"pattern_8x8": "pattern", "pattern_32x8": "pattern"}

RUNS_LINE = re.compile(r"^/\* Runs: make lib on commit ([0-9a-f]{7,40})( with local changes)? \*/$")

# Supply pins: their type and the voltage that names them
ARRAY_PINS = {"VDD": "primary_power", "VSS": "primary_ground", "VPW": "pwell", "VNW": "nwell"}
PG_PINS = {**{array: ARRAY_PINS for array in ARRAYS},
           DAC: {"VDD": "primary_power", "VSS": "primary_ground", "VNEG": "primary_ground"}}


def read_figures(path):
    """{point: {name: value}} of a characterisation run's figures file."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = {}
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != ["point", "name", "value"]:
            raise MeasureError(f"{path}: columns {reader.fieldnames} are not point,name,value")
        for row in reader:
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: '{row['value']}' of {row['name']} is not a number") from None
            figures = found.setdefault(row["point"], {})
            if row["name"] in figures:
                raise MeasureError(f"{path}: {row['name']} given twice at {row['point']}")
            figures[row["name"]] = value
    if not found:
        raise MeasureError(f"{path}: no figures")
    return found


def gather(folder):
    """{point: {name: value}} of every figures file in folder, each point from one run only."""
    found = {}
    files = sorted(Path(folder).glob("*.csv"))
    if not files:
        raise MeasureError(f"{folder}: no figures")
    for path in files:
        for point, figures in read_figures(path).items():
            if point in found:
                raise MeasureError(f"{path}: point {point} is in two runs")
            found[point] = figures
    return found


def collect(signoff, extracted, out, characterisation=None):
    """Copy what the libraries and their comparisons read into out, where a copy of the project keeps it:
    signoff leaves the contents of its own run folders out of the copy in which it plants a fault.

    out/leakage takes the leakage deck's output of each corner of the sign-off run and out/netlists the
    extracted netlists. With the characterisation's runs, out/array/CELL, out/fresh/CELL and out/dac also take
    each run's figures and out/codes the DAC bench's codes table of the sign-off run. Returns the count of
    files copied.
    """
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    signoff = Path(signoff)
    copies = [(path, out / "leakage" / f"{path.parent.name}.log")
              for path in sorted((signoff / "spec" / "leakage").glob("*/run.log"))]
    copies += [(Path(extracted) / f"{cell}.spice", out / "netlists" / f"{cell}.spice") for cell in CELLS]
    kinds = ["leakage"]
    if characterisation is not None:
        found = Path(characterisation)
        for cell in ARRAYS:
            copies += [(path, out / "array" / cell / f"{path.parent.name}.csv")
                       for path in sorted(found.glob(f"*/spec/lib_{cell}/*/{FIGURES}"))]
        copies += [(path, out / "fresh" / ARRAYS[1] / f"{path.parent.name}.csv")
                   for path in sorted(found.glob(f"*/spec/lib_fresh/*/{FRESH}"))]
        copies += [(path, out / "dac" / f"{path.parent.name}.csv")
                   for path in sorted(found.glob(f"*/spec/lib_dac/*/{FIGURES}"))]
        names = corners.locked(LIMITS)
        copies += [(path, out / "codes" / f"{path.parent.name}.csv")
                   for path in sorted((signoff / "spec" / "dac").glob(f"*/{CODES}")) if path.parent.name in names]
        kinds += ["array", "fresh", "dac", "codes"]
    for kind in kinds:
        if not any(target.parent.name == kind or target.parent.parent.name == kind for _, target in copies):
            raise MeasureError(f"no {kind} files to collect")
    for source, target in copies:
        if not source.is_file():
            raise MeasureError(f"{source}: no such file")
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, target)
    return len(copies)


def read_codes(path, bits=5):
    """[{column: value}] of the DAC bench's codes table, one row a code in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.DictReader(handle)
        missing = [column for column in CODE_COLUMNS if column not in (reader.fieldnames or [])]
        if missing:
            raise MeasureError(f"{path}: no column {', '.join(missing)}")
        rows = []
        for row in reader:
            try:
                rows.append({column: float(row[column]) for column in CODE_COLUMNS})
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: unreadable row {row}") from None
    if [int(row["code"]) for row in rows] != list(range(2 ** bits)):
        raise MeasureError(f"{path}: the codes are not 0 to {2 ** bits - 1} in order")
    return rows


def dac_power_nw(row, vdd, last):
    """The DAC's own power at one code in nW: VDD and the n-wells at the supply, VNEG and the p-well
    diode at VNEG. At the last code OUT joins VNEG, so the array's current into OUT leaves VNEG's share."""
    vneg = row["vneg_na"] + row["pwell_na"] - (row["load_na"] if last else 0.0)
    return vdd * (row["vdd_na"] + row["nwell_na"]) + abs(VNEG) * vneg


def lef_area(path):
    """The area in um2 of a LEF macro's SIZE."""
    found = re.search(r"^\s*SIZE ([\d.]+) BY ([\d.]+) ;", Path(path).read_text(), re.MULTILINE)
    if not found:
        raise MeasureError(f"{path}: no SIZE")
    return float(found.group(1)) * float(found.group(2))


def when(bits, code):
    """The Liberty condition of one code on bits B0 upwards."""
    return " & ".join(f"{'' if code >> bit & 1 else '!'}B{bit}" for bit in range(bits))


def _pin_lines(name, direction, capacitance, power, ground):
    lines = [f"    pin ({name}) {{", f"      direction : {direction};"]
    if capacitance is not None:
        lines.append(f"      capacitance : {capacitance / 1000:.6f};")
    lines += [f"      related_power_pin : {power};", f"      related_ground_pin : {ground};", "    }"]
    return lines


def _cell(name, area, lef_pins, capacitances, leakage, cell_leakage, ground):
    """One cell group. leakage is [(condition or None, nW)]."""
    lines = [f"  cell ({name}) {{", f"    area : {area:.4f};", "    dont_touch : true;", "    dont_use : true;",
             f"    cell_leakage_power : {cell_leakage:.6g};"]
    for pin, kind in PG_PINS[name].items():
        lines += [f"    pg_pin ({pin}) {{", f"      voltage_name : {pin};", f"      pg_type : {kind};"]
        if kind in ("pwell", "nwell"):
            lines.append("      physical_connection : device_layer;")
        lines.append("    }")
    for condition, value in leakage:
        lines.append("    leakage_power () {")
        if condition:
            lines.append(f"      when : \"{condition}\";")
        lines += [f"      value : {value:.6g};", "    }"]
    for pin, direction, _layer, _use in lef_pins:
        if pin in PG_PINS[name]:
            continue
        lines += _pin_lines(pin, direction.lower(), capacitances.get(pin), "VDD", ground)
    lines.append("  }")
    return lines


def library(corner_name, corner, vpw, array_figures, dac_figures, codes, areas, lef_pins, commit, sources):
    """The text of one corner's library. array_figures holds each array's figures at the corner."""
    vdd, temp = corner["vdd"], corner["temp"]
    figures = {**array_figures, DAC: dac_figures}
    capacitances = {cell: {key.split()[1]: value for key, value in found.items() if key.startswith("cap_ff ")}
                    for cell, found in figures.items()}
    for cell in CELLS:
        inputs = [pin for pin, direction, *_ in lef_pins[cell]
                  if direction in ("INPUT", "INOUT") and pin not in PG_PINS[cell]]
        missing = [pin for pin in inputs if pin not in capacitances[cell]]
        if missing:
            raise MeasureError(f"{corner_name}: no capacitance of {cell} pins {', '.join(missing[:4])}")
    bits = len(codes).bit_length() - 1
    dac_leakage = [(when(bits, code), dac_power_nw(row, vdd, code == len(codes) - 1)) for code, row in enumerate(codes)]
    lines = [f"/* {corner_name}: {', '.join(ARRAYS)} and {DAC}, written by python3 -m eisberg.views.liberty write, "
             "which make lib runs */", f"/* Runs: make lib on commit {commit} */"]
    lines += [f"/* {source} */" for source in sources]
    lines += [f"library (eisberg_{corner_name}) {{", "  technology (cmos);", "  delay_model : table_lookup;",
              "  time_unit : \"1ns\";", "  voltage_unit : \"1V\";", "  current_unit : \"1uA\";",
              "  pulling_resistance_unit : \"1kohm\";", "  leakage_power_unit : \"1nW\";",
              "  capacitive_load_unit (1, pf);", "  nom_process : 1;", f"  nom_temperature : {temp:g};",
              f"  nom_voltage : {vdd:g};", f"  voltage_map (VDD, {vdd:g});", "  voltage_map (VSS, 0);",
              f"  voltage_map (VNW, {vdd:g});", f"  voltage_map (VPW, {vpw:g});", f"  voltage_map (VNEG, {VNEG:g});",
              f"  operating_conditions ({corner_name}) {{", "    process : 1;", f"    temperature : {temp:g};",
              f"    voltage : {vdd:g};", "  }", f"  default_operating_conditions : {corner_name};",
              "  input_threshold_pct_rise : 50;", "  input_threshold_pct_fall : 50;",
              "  output_threshold_pct_rise : 50;", "  output_threshold_pct_fall : 50;",
              "  slew_lower_threshold_pct_rise : 20;", "  slew_lower_threshold_pct_fall : 20;",
              "  slew_upper_threshold_pct_rise : 80;", "  slew_upper_threshold_pct_fall : 80;"]
    for cell in ARRAYS:
        power = array_figures[cell]["power_nw"]
        lines += _cell(cell, areas[cell], lef_pins[cell], capacitances[cell], [(None, power)], power, "VSS")
    mean = sum(value for _, value in dac_leakage) / len(dac_leakage)
    lines += _cell(DAC, areas[DAC], lef_pins[DAC], capacitances[DAC], dac_leakage, mean, "VSS")
    lines.append("}")
    return "\n".join(lines) + "\n"


def left_out(views=VIEWS):
    """The corners of signoff/views.toml that name no library, which make lib leaves out."""
    try:
        config = tomllib.loads(Path(views).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {views}: {error}") from None
    return {corner["name"] for corner in config.get("corner", []) if "lib" not in corner}


def pending_problems(pending=PENDING, views=VIEWS, arrays=CELLS):
    """Every way in which the pending row eisberg:view:liberty fails to name exactly the corners of views that
    name no library and the arrays that have none."""
    try:
        config = tomllib.loads(Path(views).read_text())
        lines = Path(pending).read_text().splitlines()
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the pending row or {views}: {error}") from None
    rows = [line.split(None, 1) for line in lines if line.split(None, 1)[:1] == [PENDING_KEY]]
    missing_corners = left_out(views)
    missing_cells = [cell for cell in arrays if cell not in config.get("library", {}).get("cells", [])]
    if not rows:
        return [f"{pending}: no row {PENDING_KEY}"] if missing_corners or missing_cells else []
    if len(rows) > 1 or len(rows[0]) < 2:
        return [f"{pending}: the row {PENDING_KEY} must stand once, with its reason"]
    named = set(re.findall(r"\b(?:ss|tt|ff|sf|fs)_(?:m40|27|125)_1v\d\d\b", rows[0][1]))
    every = {corner["name"] for corner in config.get("corner", [])}
    problems = [f"{pending}: {PENDING_KEY} does not name {corner}, which has no library"
                for corner in sorted(missing_corners - named)]
    problems += [f"{pending}: {PENDING_KEY} names {corner}, which has a library" for corner in sorted(named & every - missing_corners)]
    problems += [f"{pending}: {PENDING_KEY} names {corner}, which is no corner of {views}" for corner in sorted(named - every)]
    named_cells = set(re.findall(r"\bsram_\d+x\d+\b|\bdac_\db\b", rows[0][1]))
    problems += [f"{pending}: {PENDING_KEY} does not name {cell}, which has no library" for cell in missing_cells
                 if cell not in named_cells]
    problems += [f"{pending}: {PENDING_KEY} names {cell}, which has a library" for cell in sorted(named_cells)
                 if cell not in missing_cells]
    return problems


def write(inputs, lef, out, commit, limits=LIMITS, datasheet=DATASHEET, views=VIEWS):
    """Write out/CORNER/eisberg.lib for every locked corner that views does not leave out, from the
    collected inputs of the runs on commit. Returns the paths."""
    inputs = Path(inputs)
    locked = corners.locked(limits)
    biases = corners.chosen(datasheet)
    arrays = {cell: gather(inputs / "array" / cell) for cell in ARRAYS}
    dac = gather(inputs / "dac")
    areas = {cell: lef_area(Path(lef) / f"{cell}.lef") for cell in CELLS}
    lef_pins = {cell: pins.read_pins(Path(lef) / f"{cell}.lef")[1] for cell in CELLS}
    sources = [f"Chosen codes: {doc_run}, through {datasheet}" for doc_run in corners.chosen_runs(datasheet)]
    sources += ["Arrays: the benches lib_sram_8x8, lib_sram_16x16 and lib_sram_32x8 of signoff/sweep.toml",
                "DAC pins: the bench lib_dac of signoff/sweep.toml",
                "DAC leakage: the codes table of the bench dac of the sign-off run of signoff/sram.toml"]
    paths = []
    skipped = left_out(views)
    for name, corner in locked.items():
        if name in skipped:
            if any(name in found for found in arrays.values()):
                raise MeasureError(f"{name} is characterised, but {views} still leaves it out")
            continue
        for found, what in [*((arrays[cell], cell) for cell in ARRAYS), (dac, DAC)]:
            if name not in found:
                raise MeasureError(f"no characterisation of {what} at {name}")
        if name not in biases:
            raise MeasureError(f"{datasheet}: no chosen code at {name}")
        codes = read_codes(inputs / "codes" / f"{name}.csv")
        text = library(name, corner, biases[name][1], {cell: arrays[cell][name] for cell in ARRAYS}, dac[name],
                       codes, areas, lef_pins, commit, sources)
        path = Path(out) / name / LIBRARY
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        paths.append(path)
    return paths


def fault_patch(folder=FOLDER, target="ff_125_1v98", source="tt_125_1v98", cell="sram_16x16"):
    """The text of the Liberty fault: target's library given the leakage of cell from source's library, the tt
    figures at the same temperature and supply written into an ff library."""
    lines = (Path(folder) / target / LIBRARY).read_text().splitlines(keepends=True)
    value = read_leakage(Path(folder) / source / LIBRARY, cell)
    changed, inside = list(lines), False
    for number, line in enumerate(lines):
        if line.startswith("  cell ("):
            inside = line.startswith(f"  cell ({cell})")
        if inside and re.match(r"^\s+(cell_leakage_power|value) : ", line):
            changed[number] = re.sub(r": [^;]+;", f": {value:.6g};", line)
    if changed == lines:
        raise MeasureError(f"{folder}/{target}: no leakage of {cell} to change")
    path = f"{folder}/{target}/{LIBRARY}"
    head = [f"Deliberate test bug: the Liberty library of {target} holds the leakage of {cell} at {source},\n",
            "the tt figures at the same temperature and supply written into an ff library. The comparison of\n",
            "python3 -m eisberg.reports.liberty_compare must find it off the sign-off run's leakage deck.\n",
            "Written by python3 -m eisberg.views.liberty fault, which make lib runs.\n", "\n"]
    return "".join(head + list(difflib.unified_diff(lines, changed, f"a/{path}", f"b/{path}")))


def read_leakage(path, cell):
    """The one leakage value in nW of a cell with a single leakage group in a library that this module wrote."""
    text = Path(path).read_text()
    found = re.search(rf"^  cell \({cell}\) \{{\n.*?^    leakage_power \(\) \{{\n      value : ([^;]+);", text,
                      re.MULTILINE | re.DOTALL)
    if not found:
        raise MeasureError(f"{path}: no leakage of {cell}")
    return float(found.group(1))


def configuration_problems(views, limits=LIMITS, datasheet=DATASHEET):
    """Problems of signoff/views.toml against the locked corners and rows: every corner restated with the same
    process, supply, temperature and resistor and capacitor corners, its library, and the chosen VPW in its
    params, and every binding row with the specification's limit."""
    try:
        config = tomllib.loads(Path(views).read_text())
        locked_text = tomllib.loads(Path(limits).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read the configurations: {error}") from None
    locked = corners.locked(limits)
    biases = corners.chosen(datasheet)
    restated = {corner.get("name"): corner for corner in config.get("corner", [])}
    problems = [f"corner {name} is not locked" for name in restated if name not in locked]
    for name, corner in locked.items():
        if name not in restated:
            problems.append(f"corner {name} is missing")
            continue
        mine = restated[name]
        for key in ("process", "vdd", "temp", "res", "cap"):
            value = mine.get(key, "typical" if key in ("res", "cap") else None)
            if value != corner[key]:
                problems.append(f"corner {name}: {key} {value!r}, locked {corner[key]!r}")
        if mine.get("lib") != [f"{FOLDER}/{name}/{LIBRARY}"]:
            problems.append(f"corner {name}: lib {mine.get('lib')!r}")
        if mine.get("params", {}).get("vpw") != biases[name][1]:
            problems.append(f"corner {name}: vpw {mine.get('params', {}).get('vpw')!r}, chosen {biases[name][1]!r}")
    rows = {row["name"]: row for row in locked_text.get("spec", [])}
    for row in config.get("spec", []):
        name = row.get("name")
        if name not in rows and RESTATED.get(name) not in rows:
            problems.append(f"row {name} is no row of the specification")
            continue
        locked_row = dict(rows.get(name) or rows[RESTATED[name]])
        if name not in rows:
            locked_row["figure"] = name + "." + locked_row["figure"].split(".", 1)[1]
        for key in ("figure", "min", "max", "unit", "corners"):
            if row.get(key) != locked_row.get(key):
                problems.append(f"row {name}: {key} {row.get(key)!r}, locked {locked_row.get(key)!r}")
    if not config.get("spec"):
        problems.append("no binding row")
    return problems


def library_paths(views=VIEWS):
    """Every library that signoff/views.toml names."""
    try:
        config = tomllib.loads(Path(views).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {views}: {error}") from None
    found = [Path(path) for corner in config.get("corner", []) for path in corner.get("lib", [])]
    if not found:
        raise MeasureError(f"{views} names no library")
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.views.liberty", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    gathering = commands.add_parser("collect", help="copy the sign-off run's leakage outputs and the netlists, "
                                    "and with --runs the characterisation's figures and the codes tables")
    gathering.add_argument("--runs", help="the folder of the characterisation runs of make lib")
    gathering.add_argument("--signoff", required=True, help="the sign-off run of signoff/sram.toml")
    gathering.add_argument("--extracted", required=True, help="the netlists of signoff extract")
    gathering.add_argument("--out", required=True)
    writing = commands.add_parser("write", help="write one library a corner")
    writing.add_argument("--inputs", required=True, help="the folder that collect wrote")
    writing.add_argument("--lef", default="build/lef")
    writing.add_argument("--out", default=FOLDER)
    writing.add_argument("--commit", required=True, help="the commit of the runs, which the header names")
    commands.add_parser("fault", help="write the Liberty fault's patch from the libraries")
    args = parser.parse_args(argv)
    try:
        if args.command == "collect":
            count = collect(args.signoff, args.extracted, args.out, args.runs)
            print(f"liberty: collected {count} files in {args.out}")
        elif args.command == "write":
            paths = write(args.inputs, args.lef, args.out, args.commit)
            print(f"liberty: wrote {len(paths)} libraries of the runs on commit {args.commit} under {args.out}")
        else:
            Path(FAULT).write_text(fault_patch())
            print(f"liberty: wrote {FAULT}")
    except MeasureError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
