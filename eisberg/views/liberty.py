"""Liberty libraries of sram_16x16 and dac_5b, one a corner, from the characterisation runs and the sign-off run."""
import argparse
import csv
import re
import shutil
import sys
import tomllib
from pathlib import Path

from eisberg.spice import corners
from eisberg.spice.readers import MeasureError
from eisberg.views import pins

ARRAY = "sram_16x16"
DAC = "dac_5b"
VNEG = -0.6
LIMITS = "signoff/sram.limits.toml"
DATASHEET = "doc/datasheet.rst"
LIBRARY = "eisberg.lib"
VIEWS = "signoff/views.toml"
PENDING = "signoff/pending"
PENDING_KEY = "eisberg:view:liberty"

# The arrays and the DAC that the specification asks a Liberty library of
ARRAYS = ("sram_8x8", "sram_16x16", "sram_32x8", "dac_5b")
FIGURES = "figures.csv"
FRESH = "fresh.csv"
CODES = "codes.csv"
CODE_COLUMNS = ("code", "vdd_na", "vneg_na", "load_na", "pwell_na", "nwell_na")

# Supply pins: their type and the voltage that names them
PG_PINS = {ARRAY: {"VDD": "primary_power", "VSS": "primary_ground", "VPW": "pwell", "VNW": "nwell"},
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


def collect(runs, signoff, extracted, out):
    """Copy what the libraries and their comparisons read into out, where a copy of the project keeps it:
    signoff leaves the contents of its own run folders out of the copy in which it plants a fault.

    out/array, out/fresh and out/dac take each characterisation run's figures, out/codes the DAC bench's
    codes table and out/leakage the leakage deck's output of each corner of the sign-off run, and out/netlists
    the extracted netlists. Returns the count of files copied.
    """
    out = Path(out)
    if out.exists():
        shutil.rmtree(out)
    copies = []
    for kind, pattern in (("array", "array/spec/lib_array/*/" + FIGURES), ("fresh", "array/spec/lib_array/*/" + FRESH),
                          ("dac", "dac/spec/lib_dac/*/" + FIGURES)):
        copies += [(path, out / kind / f"{path.parent.name}.csv") for path in sorted(Path(runs).glob(pattern))]
    names = corners.locked(LIMITS)
    copies += [(path, out / "codes" / f"{path.parent.name}.csv")
               for path in sorted((Path(signoff) / "spec" / "dac").glob(f"*/{CODES}")) if path.parent.name in names]
    copies += [(path, out / "leakage" / f"{path.parent.name}.log")
               for path in sorted((Path(signoff) / "spec" / "leakage").glob("*/run.log"))]
    copies += [(Path(extracted) / f"{cell}.spice", out / "netlists" / f"{cell}.spice") for cell in (ARRAY, DAC)]
    for kind in ("array", "fresh", "dac", "codes", "leakage"):
        if not any(target.parent.name == kind for _, target in copies):
            raise MeasureError(f"no {kind} files to collect from {runs} and {signoff}")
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


def library(corner_name, corner, vpw, array_figures, dac_figures, codes, areas, lef_pins, sources):
    """The text of one corner's library."""
    vdd, temp = corner["vdd"], corner["temp"]
    array_caps = {key.split()[1]: value for key, value in array_figures.items() if key.startswith("cap_ff ")}
    dac_caps = {key.split()[1]: value for key, value in dac_figures.items() if key.startswith("cap_ff ")}
    bits = len(codes).bit_length() - 1
    dac_leakage = [(when(bits, code), dac_power_nw(row, vdd, code == len(codes) - 1)) for code, row in enumerate(codes)]
    for needed, found, cell in ((lef_pins[ARRAY], array_caps, ARRAY), (lef_pins[DAC], dac_caps, DAC)):
        inputs = [pin for pin, direction, *_ in needed if direction in ("INPUT", "INOUT") and pin not in PG_PINS[cell]]
        missing = [pin for pin in inputs if pin not in found]
        if missing:
            raise MeasureError(f"{corner_name}: no capacitance of {cell} pins {', '.join(missing[:4])}")
    lines = [f"/* {corner_name}: sram_16x16 and dac_5b, written by eisberg.views.liberty */"]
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
    lines += _cell(ARRAY, areas[ARRAY], lef_pins[ARRAY], array_caps, [(None, array_figures["power_nw"])],
                   array_figures["power_nw"], "VSS")
    mean = sum(value for _, value in dac_leakage) / len(dac_leakage)
    lines += _cell(DAC, areas[DAC], lef_pins[DAC], dac_caps, dac_leakage, mean, "VSS")
    lines.append("}")
    return "\n".join(lines) + "\n"


def left_out(views=VIEWS):
    """The corners of signoff/views.toml that name no library, which make lib leaves out."""
    try:
        config = tomllib.loads(Path(views).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise MeasureError(f"cannot read {views}: {error}") from None
    return {corner["name"] for corner in config.get("corner", []) if "lib" not in corner}


def pending_problems(pending=PENDING, views=VIEWS, arrays=ARRAYS):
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


def write(inputs, lef, out, limits=LIMITS, datasheet=DATASHEET, views=VIEWS):
    """Write out/CORNER/eisberg.lib for every locked corner that views does not leave out, from the
    collected inputs. Returns the paths."""
    inputs = Path(inputs)
    locked = corners.locked(limits)
    biases = corners.chosen(datasheet)
    array = gather(inputs / "array")
    dac = gather(inputs / "dac")
    areas = {cell: lef_area(Path(lef) / f"{cell}.lef") for cell in (ARRAY, DAC)}
    lef_pins = {cell: pins.read_pins(Path(lef) / f"{cell}.lef")[1] for cell in (ARRAY, DAC)}
    sources = [f"Chosen codes: {doc_run}, through {datasheet}" for doc_run in corners.chosen_runs(datasheet)]
    sources += ["Array: make lib-runs, the bench lib_array of signoff/sweep.toml",
                "DAC pins: make lib-runs, the bench lib_dac of signoff/sweep.toml",
                "DAC leakage: the codes table of the bench dac of the sign-off run of signoff/sram.toml"]
    paths = []
    skipped = left_out(views)
    for name, corner in locked.items():
        if name in skipped:
            if name in array:
                raise MeasureError(f"{name} is characterised, but {views} still leaves it out")
            continue
        for found, what in ((array, "array"), (dac, "DAC")):
            if name not in found:
                raise MeasureError(f"no {what} characterisation at {name}")
        if name not in biases:
            raise MeasureError(f"{datasheet}: no chosen code at {name}")
        codes = read_codes(inputs / "codes" / f"{name}.csv")
        text = library(name, corner, biases[name][1], array[name], dac[name], codes, areas, lef_pins, sources)
        path = Path(out) / name / LIBRARY
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
        paths.append(path)
    return paths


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
        if "lib" in mine and mine["lib"] != [f"build/lib/{name}/{LIBRARY}"]:
            problems.append(f"corner {name}: lib {mine.get('lib')!r}")
        if mine.get("params", {}).get("vpw") != biases[name][1]:
            problems.append(f"corner {name}: vpw {mine.get('params', {}).get('vpw')!r}, chosen {biases[name][1]!r}")
    rows = {row["name"]: row for row in locked_text.get("spec", [])}
    for row in config.get("spec", []):
        if row.get("name") not in rows:
            problems.append(f"row {row.get('name')} is no row of the specification")
            continue
        for key in ("figure", "min", "max", "unit", "corners"):
            if row.get(key) != rows[row["name"]].get(key):
                problems.append(f"row {row['name']}: {key} {row.get(key)!r}, locked {rows[row['name']].get(key)!r}")
    if not config.get("spec"):
        problems.append("no binding row")
    return problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.views.liberty", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    gathering = commands.add_parser("collect", help="copy the runs' figures and the sign-off run's tables")
    gathering.add_argument("--runs", required=True, help="the folder of make lib-runs' array/ and dac/ runs")
    gathering.add_argument("--signoff", required=True, help="the sign-off run of signoff/sram.toml")
    gathering.add_argument("--extracted", required=True, help="the netlists of signoff extract")
    gathering.add_argument("--out", required=True)
    writing = commands.add_parser("write", help="write one library a corner")
    writing.add_argument("--inputs", required=True, help="the folder that collect wrote")
    writing.add_argument("--lef", default="build/lef")
    writing.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        if args.command == "collect":
            print(f"liberty: collected {collect(args.runs, args.signoff, args.extracted, args.out)} files in {args.out}")
        else:
            paths = write(args.inputs, args.lef, args.out)
            print(f"liberty: wrote {len(paths)} libraries under {args.out}")
    except MeasureError as error:
        print(f"liberty: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
