"""The datasheet of sram_16x16 with its bias DAC, from a sign-off run and the leakage and mismatch tables."""
import argparse
import hashlib
import json
import re
import sys
from pathlib import Path

import numpy as np

from eisberg.benches.leakage import subcircuit_lines
from eisberg.benches.wakeup import BAND, CODE as WAKE_CODE, STEP_NS, STEPS
from eisberg.reports import runs
from eisberg.reports.dac_table import read_codes
from eisberg.reports.leakage_table import corners
from eisberg.spice.readers import MeasureError, printed_figures
from eisberg.spice.rst import read_tables, simple_table
from eisberg.spice.values import read_values

ARRAY, DAC = "sram_16x16", "dac_5b"
VNEG = -0.6
FULL = 31
BITS = 256
VERDICTS = ("PASS", "OPEN")

# A DAC output beyond the leakage sweep by less than this is read at the sweep's end
CLAMP_V = 0.005

# The chosen code's current against the leakage bench's own run of the array with the DAC
CROSS_CHECK = 0.10

MARGINS = {"hold_snm": "Hold SNM", "read_snm": "Read SNM", "write_margin": "Write margin"}
WAKEUP = {"wakeup_time": "time_ns", "wakeup_charge": "charge_pc", "wakeup_idle": "idle_us"}
ROWS = (*MARGINS, "pattern", "dac_inl", "dac_dnl", *WAKEUP)
SWEEP_HEADERS = ["Corner", "VPW (V)", "VDD (nA)", "BL (nA)", "BLB (nA)", "VNW (nA)", "VPW (nA)", "Cells (nA)",
                 "Wells (nA)", "Counted (nA)", "Least"]
SUMMARY_HEADERS = ["Corner", "At 0 V (nA)", "Least (nA)", "At VPW (V)", "Ratio"]
MC_HEADERS = ["Run", "Corner", "Bias", "Samples", "Least (mV)", "Mean (mV)", "Sigma (mV)", "Mean less 6 sigma (mV)",
              "Limit (mV)"]
ARRAY_SOURCES = ("VDD", "BL", "BLB", "VNW")
PINS = {ARRAY: [(r"WL(\d+)", "WL", "input", "word line of row N, 0 V in standby"),
                (r"BL(\d+)", "BL", "inout", "bit line of column N, held at VDD in standby"),
                (r"BLB(\d+)", "BLB", "inout", "complement bit line of column N, held at VDD in standby"),
                (r"VDD", "VDD", "supply", "cell supply, 1.62 to 1.98 V"),
                (r"VSS", "VSS", "ground", "cell ground"),
                (r"VPW", "VPW", "bias", "p-well of the cells' NMOS devices, from OUT of dac_5b"),
                (r"VNW", "VNW", "bias", "n-wells and the dnwell ring, tied to VDD")],
        DAC: [(r"B(\d)", "B", "input", "code bit N, 0 V or VDD, B0 the least significant"),
              (r"OUT", "OUT", "output", "p-well bias, 0 V at code 0 to VNEG at code 31"),
              (r"VDD", "VDD", "supply", "logic and level-shifter supply, the array's VDD"),
              (r"VSS", "VSS", "ground", "ground, the string's upper end and the dnwell of the p-well island"),
              (r"VNEG", "VNEG", "supply", "negative reference, -0.6 V, driven whenever VDD is")]}


# The cell choice section includes the table that make cell-choice writes from runs of its own
CELL_CHOICE = ["The compiler builds the kept cell of the leakage study and, through its size inputs, the smaller cell "
               "of attempt 2. The table below sets them side by side at every corner, each with VPW at 0 V and no DAC "
               "and at its own chosen code with the DAC counted, so that you can choose.", "",
               ".. include:: cell-choice.rst"]


def _file_hash(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def read_report(folder, root):
    """The sign-off run's report, refusing a failed run or one whose inputs differ from the files in root."""
    path = Path(folder) / "report.json"
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        verdict, inputs, figures = report["verdict"], report["inputs"], report["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: cannot read the report ({error})") from None
    if verdict not in VERDICTS:
        raise MeasureError(f"{path}: the run's verdict is {verdict}, not {' or '.join(VERDICTS)}")
    for name, digest in inputs.items():
        here = Path(root) / name
        if not here.is_file() or _file_hash(here) != digest:
            raise MeasureError(f"{path}: the run read another {name} than the one here, so it is not a run of this tree")
    return report


def area(report, cell):
    figure = report["figures"].get(f"{cell}.area_um2")
    value = figure.get("value") if isinstance(figure, dict) else figure
    if not isinstance(value, (int, float)) or value <= 0:
        raise MeasureError(f"the sign-off report has no area of {cell}")
    return float(value)


def _table(tables, headers, path):
    found = [rows for found_headers, rows in tables if found_headers == headers]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} tables with the columns {', '.join(headers)}, expected 1")
    return found[0]


def _number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{where}: '{text}' is not a number") from None
    if not np.isfinite(value):
        raise MeasureError(f"{where}: '{text}' is not a finite number")
    return value


def read_sweep(path, known):
    """({corner: {vpw: {column: nA}}}, {corner: nA at 0 V}) from the table that make leakage writes.

    Every corner of known must hold 0 V and at least one bias below it.
    """
    tables = read_tables(path)
    sweep = {}
    for row in _table(tables, SWEEP_HEADERS, path):
        corner, where = row[0], f"{path}, corner {row[0]}"
        volts = _number(row[1], where)
        values = {header.split()[0]: _number(text, where) for header, text in zip(SWEEP_HEADERS[2:-1], row[2:-1])}
        if volts in sweep.setdefault(corner, {}):
            raise MeasureError(f"{where}: VPW {volts:g} V is given twice")
        sweep[corner][volts] = values
    reference = {row[0]: _number(row[1], f"{path}, corner {row[0]}") for row in _table(tables, SUMMARY_HEADERS, path)}
    for corner in known:
        biases = sweep.get(corner, {})
        if 0.0 not in biases or min(biases) >= 0 or corner not in reference:
            raise MeasureError(f"{path}: no sweep from 0 V down at {corner}")
    return sweep, reference


def at_bias(points, volts, column):
    """One column of a corner's sweep at volts, linear between the swept biases."""
    biases = sorted(points)
    if not biases[0] - CLAMP_V <= volts <= biases[-1] + CLAMP_V:
        raise MeasureError(f"{volts:g} V lies outside the sweep from {biases[0]:g} to {biases[-1]:g} V")
    return float(np.interp(volts, biases, [points[bias][column] for bias in biases]))


def code_totals(points, codes):
    """Each code's counted standby current in nA: the array's supply and bit-line sources at the
    code's output, and everything that the DAC draws, VNEG's current holding what the array sends into OUT."""
    totals = []
    for row in codes:
        array = sum(at_bias(points, row["transistor_v"], name) for name in ARRAY_SOURCES)
        dac = row["vdd_na"] + row["vneg_na"] + row["pwell_na"] + row["nwell_na"]
        totals.append(array + dac)
    return totals


def chosen(totals):
    """The code with the least counted current; of equal currents the lower code."""
    return min(range(len(totals)), key=lambda code: (totals[code], code))


def shares(points, codes, code, vdd):
    """The counted current at an end code split into its sources and shares, in nA, and the power in nW.

    At code 31 OUT joins VNEG, so the array's current into OUT is part of VNEG's and is taken out of
    the DAC's devices; at code 0 it goes to ground and is not counted.
    """
    if code not in (0, len(codes) - 1):
        raise MeasureError(f"the sources are split only at the end codes, not at code {code}")
    row = codes[code]
    volts = row["transistor_v"]
    sources = {name: at_bias(points, volts, name) for name in ARRAY_SOURCES}
    sources.update({"DAC VDD": row["vdd_na"], "VNEG": row["vneg_na"], "DAC p-well": row["pwell_na"],
                    "DAC n-well": row["nwell_na"]})
    total = sum(sources.values())
    devices = row["vdd_na"] + row["vneg_na"] - (row["load_na"] if code == len(codes) - 1 else 0.0)
    dac_wells = row["pwell_na"] + row["nwell_na"]
    wells = at_bias(points, volts, "Wells")
    cells = total - devices - dac_wells - wells
    positive = vdd * (sum(sources[name] for name in ARRAY_SOURCES) + row["vdd_na"] + row["nwell_na"])
    power = positive + abs(VNEG) * (row["vneg_na"] + row["pwell_na"])
    return {"total": total, "cells": cells, "wells": wells, "devices": devices, "dac_wells": dac_wells,
            "sources": sources, "power_nw": power, "vpw": volts}


def margin_at(values, row, corner, volts):
    """A margin row's nominal value at volts, linear between the bench's biases."""
    points = {}
    for value in values:
        if value["row"] == row and value["corner"] == corner and value["sample"] is None:
            match = re.fullmatch(r"vpw=(\S+)", value["at"])
            if match:
                points[float(match[1])] = value["value"]
    if len(points) < 2:
        raise MeasureError(f"no {row} at two biases at {corner}")
    biases = sorted(points)
    if not biases[0] - CLAMP_V <= volts <= biases[-1] + CLAMP_V:
        raise MeasureError(f"{row} at {corner}: {volts:g} V lies outside the benches' {biases[0]:g} to {biases[-1]:g} V")
    return float(np.interp(volts, biases, [points[bias] for bias in biases]))


def nominal(values, row, corner, at=""):
    found = [value["value"] for value in values
             if value["row"] == row and value["corner"] == corner and value["sample"] is None and value["at"] == at]
    if len(found) != 1:
        raise MeasureError(f"{len(found)} values of {row} at {corner} {at}".rstrip() + ", expected 1")
    return found[0]


def read_mc(path):
    """The rows of the read SNM mismatch table, each a dict of floats and texts."""
    rows = []
    for row in _table(read_tables(path), MC_HEADERS, path):
        where = f"{path}, run {row[0]} at {row[1]} {row[2]}"
        least = re.fullmatch(r"(\S+) \(sample (\d+)\)", row[4])
        if not least:
            raise MeasureError(f"{where}: cannot read the least value '{row[4]}'")
        rows.append({"run": row[0], "corner": row[1], "bias": row[2], "samples": int(_number(row[3], where)),
                     "least": _number(least[1], where), "sample": int(least[2]), "mean": _number(row[5], where),
                     "sigma": _number(row[6], where), "six_sigma": _number(row[7], where), "limit": row[8]})
    if not rows:
        raise MeasureError(f"{path}: no mismatch run")
    return rows


def check_commits(head, named, same_design):
    """Refuse any source whose run is on a commit that holds another design than head."""
    for source, commits in named.items():
        for commit in commits:
            if not same_design(commit, head):
                raise MeasureError(f"{source}: its run is on commit {commit}, another design than commit {head}")


def _post(path, names):
    found = printed_figures(path)
    missing = [name for name in names if name not in found]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    return found


def collect(args, same_design=runs.same_design, describe=runs.describe):
    """Read and cross-check every source. Returns the figures that the document needs."""
    root = Path(args.root)
    known = corners(args.limits)
    head = describe(root)
    if head.endswith(runs.LOCAL):
        raise MeasureError(f"the tree holds local changes to the design, so the sign-off run names no commit ({head})")
    signoff = Path(args.signoff)
    report = read_report(signoff, root)
    values = read_values(signoff / "spec" / "values.csv", set(ROWS))
    sweep, reference = read_sweep(args.leakage, known)
    mc = read_mc(args.mc)
    named = {str(path): runs.commits_named(Path(path).read_text(errors="replace"), path)
             for path in (args.leakage, args.load, args.mc)}
    check_commits(head, named, same_design)

    # Count every code at every corner
    corner_figures = {}
    for name, corner in known.items():
        codes = read_codes(signoff / "spec" / "dac" / name / "codes.csv")
        if len(codes) != FULL + 1:
            raise MeasureError(f"{name}: {len(codes)} codes in the DAC run, expected {FULL + 1}")
        totals = code_totals(sweep[name], codes)
        best = chosen(totals)
        split = shares(sweep[name], codes, best, corner["vdd"])
        corner_figures[name] = {"corner": corner, "codes": codes, "totals": totals, "best": best, "split": split,
                                "reference": reference[name],
                                "margins": {row: margin_at(values, row, name, split["vpw"]) for row in MARGINS},
                                "inl": nominal(values, "dac_inl", name), "dnl": nominal(values, "dac_dnl", name)}

    # Hold the chosen code against the leakage bench's own run with the DAC
    checks = {}
    for folder in sorted((signoff / "spec" / "leakage").glob("*")):
        figures = _post(folder / "post.log", ("best_na", "best_code", "dac_devices_na", "dac_wells_na"))
        ours = corner_figures.get(folder.name)
        if ours is None:
            raise MeasureError(f"{folder}: corner {folder.name} is not one of the limits' corners")
        gap = ours["split"]["total"] / figures["best_na"] - 1
        if int(figures["best_code"]) != ours["best"] or abs(gap) > CROSS_CHECK:
            raise MeasureError(f"{folder.name}: code {ours['best']} at {ours['split']['total']:.4g} nA here, but the "
                               f"leakage bench chose code {int(figures['best_code'])} at {figures['best_na']:.4g} nA")
        checks[folder.name] = {**figures, "gap": gap}
    if not checks:
        raise MeasureError(f"{signoff / 'spec' / 'leakage'}: no run of the leakage bench")

    # Read the pattern runs and the wake-up runs
    pattern = {}
    for folder in sorted((signoff / "spec" / "pattern").glob("*_vpw_*")):
        corner, bias = folder.name.rsplit("_vpw_", 1)
        pattern.setdefault(corner, {})[float(bias)] = _post(folder / "post.log", ("failures", "least_differential_mv"))
    if not pattern:
        raise MeasureError(f"{signoff / 'spec' / 'pattern'}: no run of the pattern bench")
    wakeup = {}
    for folder in sorted((signoff / "spec" / "wakeup").glob("*")):
        figures = _post(folder / "post.log", ("time_ns", "charge_pc", "vneg_charge_pc", "start_na", "end_na",
                                              "idle_us", "vpw_end_mv"))
        if folder.name not in corner_figures or corner_figures[folder.name]["best"] != WAKE_CODE:
            raise MeasureError(f"{folder.name}: the wake-up run steps to code {WAKE_CODE}, which is not the chosen code")
        for row, figure in WAKEUP.items():
            if abs(nominal(values, row, folder.name) - figures[figure]) > 1e-3 * abs(figures[figure]) + 1e-9:
                raise MeasureError(f"{folder.name}: {row} in values.csv differs from the run's {figure}")
        wakeup[folder.name] = figures
    if not wakeup:
        raise MeasureError(f"{signoff / 'spec' / 'wakeup'}: no run of the wake-up bench")

    pins = {cell: subcircuit_lines(Path(args.build) / "spice" / f"{cell}.spice", cell)[0] for cell in (ARRAY, DAC)}
    return {"head": head, "report": report, "sweep": sweep, "corners": corner_figures, "checks": checks, "pattern": pattern,
            "wakeup": wakeup, "mc": mc, "pins": pins, "areas": {cell: area(report, cell) for cell in (ARRAY, DAC)},
            "runs": {"signoff": f"signoff run signoff/sram.toml on commit {head}",
                     "leakage": _run_line(args.leakage), "mc": _mc_runs(args.mc)}}


def _run_line(path):
    match = re.search(r"``([^`]*\bon commit [0-9a-f]+)``", Path(path).read_text(errors="replace"))
    if not match:
        raise MeasureError(f"{path}: names no run")
    return match[1]


def _mc_runs(path):
    found = re.findall(r"^(\d+)\. ``([^`]*)``$", Path(path).read_text(errors="replace"), re.MULTILINE)
    if not found:
        raise MeasureError(f"{path}: lists no run")
    return dict(found)


def pin_rows(cell, ports):
    """Rows of the pin table, each bus as one row."""
    groups = {}
    for port in ports:
        for pattern, base, direction, text in PINS[cell]:
            match = re.fullmatch(pattern, port)
            if match:
                groups.setdefault((base, direction, text), []).extend(int(index) for index in match.groups())
                break
        else:
            raise MeasureError(f"port {port} of {cell} has no description")
    rows = []
    for (base, direction, text), indices in groups.items():
        if len(indices) > 1:
            name = f"{base}{min(indices)} to {base}{max(indices)}"
        else:
            name = f"{base}{indices[0]}" if indices else base
        rows.append([name, direction, text])
    return rows


def document(figures, plots):
    """The generated RST text."""
    items = figures["corners"]
    signoff, leakage = figures["runs"]["signoff"], figures["runs"]["leakage"]
    title = "sram_16x16 with dac_5b: datasheet"
    lines = [".. Generated by python3 -m eisberg.reports.datasheet from the runs named below. Run make datasheet to rewrite it.",
             "", title, "=" * len(title), "",
             "sram_16x16 is a 16 by 16 array of 6T cells on SKY130 whose NMOS devices sit in a p-well over a deep "
             "n-well. dac_5b is a 5-bit resistor-string DAC that drives that p-well, VPW, from 0 V down to VNEG. "
             "In standby you hold the word lines low and the bit lines at VDD, and set the code that draws the least "
             "current. This sheet gives the standby current against VPW with the DAC counted, the chosen code at "
             "every corner, the margins and pattern test at that code, the DAC's figures and the cost of moving "
             "the p-well.", "",
             "The figures come from three sources, each named in its section.", "",
             f"* ``{signoff}``, the sign-off run, for the margins, the pattern test, the DAC, the wake-up and the areas.",
             f"* ``{leakage}``, the leakage sweep of the extracted array over VPW.",
             *(f"* ``{run}``, a mismatch run of the read bench." for run in figures["runs"]["mc"].values()), "",
             "Every source is a run of the same design. The generator refuses a source whose run is on a commit "
             "that differs from the sign-off run's in more than its documents, its tests, this generator, the p-well "
             "load table and the pending list.", ""]

    # Pins and footprints
    lines += _section("Pins and footprint")
    lines += [f"Footprints are the drawn areas from ``{signoff}``: sram_16x16 {figures['areas'][ARRAY]:.1f} um2 and "
              f"dac_5b {figures['areas'][DAC]:.1f} um2. Join OUT of dac_5b to VPW of sram_16x16.", ""]
    for cell in (ARRAY, DAC):
        lines += [simple_table([f"{cell} pin", "Kind", "Use"], pin_rows(cell, figures["pins"][cell])), ""]

    # Standby current and the chosen code
    lines += _section("Standby current and the chosen code")
    lines += ["The standby current counts every source but ground: VDD, both bit-line sources, VNW, and the DAC's "
              "VDD, VNEG and wells (Leakage study, section The array with the DAC). The curves give the array's "
              "counted current against VPW from the leakage sweep, and the markers give each code with everything "
              "that the DAC draws added, at the code's loaded output from the DAC bench. The shaded band is the "
              "DAC's range at VNEG -0.6 V. A star marks the least current inside it, which sets the chosen code.", "",
              "Between the swept biases, 0.1 V apart, the array's currents are read by linear interpolation. The "
              f"chosen code's VPW lies within {_nearest(figures) * 1e3:.2f} mV of a swept bias at every corner.",
              ""]
    for path in plots:
        lines += [f".. image:: {path.name}", ""]
    headers = ["Corner", "Code", "VPW (V)", "Counted (nA)", "At 0 V (nA)", "Ratio", "Cells (nA)", "Wells (nA)",
               "DAC devices (nA)", "DAC wells (nA)", "Power (nW)"]
    rows = []
    for name, item in items.items():
        split = item["split"]
        rows.append([name, item["best"], f"{split['vpw']:.4f}", f"{split['total']:.3f}", f"{item['reference']:.3f}",
                     f"{item['reference'] / split['total']:.2f}", f"{split['cells']:.3f}", f"{split['wells']:.3f}",
                     f"{split['devices']:.3f}", f"{split['dac_wells']:.3f}", f"{split['power_nw']:.2f}"])
    lines += ["The table gives the chosen code at every corner. At 0 V is the array alone with VPW tied to ground, "
              "and the ratio is that current over the counted current at the chosen code. The wells are the "
              "array's dnwell, p-well and n-well diodes as the leakage sweep counts them, the p-well diode twice "
              "under bias. Power is every source's current times its voltage, VDD at the corner's supply and VNEG "
              "at -0.6 V.", "", simple_table(headers, rows), ""]
    names = list(next(iter(items.values()))["split"]["sources"])
    rows = [[name, item["best"], *(f"{item['split']['sources'][source]:.3f}" for source in names)]
            for name, item in items.items()]
    lines += ["Each source's current at the chosen code follows, in nA, so that you can recount for a separate "
              "negative supply. VNEG holds the array's current into OUT at code 31.", "",
              simple_table(["Corner", "Code", *names], rows), ""]
    check_rows = [[name, int(check["best_code"]), f"{check['best_na']:.3f}", f"{items[name]['split']['total']:.3f}",
                   f"{check['gap'] * 100:+.1f}", f"{check['dac_devices_na']:.3f}", f"{items[name]['split']['devices']:.3f}"]
                  for name, check in figures["checks"].items()]
    lines += [f"The leakage bench of ``{signoff}`` runs the extracted array and dac_5b together at the corners below. "
              f"The generator fails where its code differs or its current lies more than {CROSS_CHECK * 100:g}% from "
              "this sheet's. The DAC bench closes its floating dummy segments with 1 TOhm from every node to ground, "
              "which adds to the DAC's devices what the leakage bench, without those resistors, does not.", "",
              simple_table(["Corner", "Code", "Leakage bench (nA)", "This sheet (nA)", "Gap (%)",
                            "DAC devices, leakage bench (nA)", "DAC devices, DAC bench (nA)"], check_rows), ""]

    # Cell choice, from make cell-choice
    lines += _section("Cell choice")
    lines += CELL_CHOICE + [""]

    # Margins and pattern at the chosen code
    lines += _section("Margins and pattern test at the chosen code")
    lines += [f"The margin benches of ``{signoff}`` run at VPW 0, -0.3 and -0.6 V. Each margin below is read at "
              "the chosen code's VPW, linear between those biases. The specification asks for a hold SNM of 300 mV, "
              "a read SNM of 120 mV and a write margin of 250 mV at least.", ""]
    rows = [[name, item["best"], f"{item['split']['vpw']:.4f}",
             *(f"{item['margins'][row]:.1f}" for row in MARGINS)] for name, item in items.items()]
    lines += [simple_table(["Corner", "Code", "VPW (V)", *(f"{label} (mV)" for label in MARGINS.values())], rows), ""]
    rows = []
    for name, biases in figures["pattern"].items():
        volts = items[name]["split"]["vpw"]
        bias = min(biases, key=lambda value: (abs(value - volts), value))
        run = biases[bias]
        rows.append([name, items[name]["best"], f"{bias:g}", int(run["failures"]), f"{run['least_differential_mv']:.1f}"])
    lines += ["The pattern test writes the inverse of a checkerboard row by row into the extracted array, reads every "
              "row, holds the array in standby and reads every row again. A failure is a wrong or weak read or a "
              "cell whose nodes end less than 0.8 VDD apart. The table gives its run at the bias nearest the chosen "
              "code's VPW.", "",
              simple_table(["Corner", "Code", "Run at VPW (V)", "Failures", "Least differential (mV)"], rows), ""]

    # Read SNM over mismatch
    lines += _section("Read SNM over mismatch")
    rows = [[row["run"], row["corner"], row["bias"], row["samples"], f"{row['least']:g}", f"{row['mean']:g}",
             f"{row['sigma']:g}", f"{row['six_sigma']:g}", row["limit"]] for row in figures["mc"]]
    lines += ["The read bench runs over fixed-seed mismatch samples at tt and at the nominal corner of least read "
              "SNM, in these runs.", "",
              *(f"{number}. ``{run}``" for number, run in figures["runs"]["mc"].items()), "",
              simple_table(["Run", "Corner", "Bias", "Samples", "Least (mV)", "Mean (mV)", "Sigma (mV)",
                            "Mean less 6 sigma (mV)", "Specification (mV)"], rows), ""]

    # The DAC
    lines += _section("The DAC")
    rows = []
    for name, item in items.items():
        codes, totals = item["codes"], item["totals"]
        low, high = codes[0]["transistor_v"], codes[-1]["transistor_v"]
        own = [row["vdd_na"] + row["vneg_na"] + row["pwell_na"] + row["nwell_na"] for row in codes]
        interior = [totals[code] - totals[item["best"]] for code in range(1, FULL)]
        rows.append([name, f"{low * 1e3:.2f}", f"{high * 1e3:.2f}", f"{(high - low) / FULL * 1e3:.3f}",
                     f"{item['inl']:.3f}", f"{item['dnl']:.3f}", f"{max(abs(row['error_mv']) for row in codes):.2f}",
                     f"{own[0]:.3f}", f"{own[-1] - codes[-1]['load_na']:.3f}", f"{min(own[1:-1]) / 1e3:.3f}",
                     f"{max(own[1:-1]) / 1e3:.3f}", f"{min(interior) / 1e3:.3f}", f"{max(interior) / 1e3:.3f}"])
    lines += [f"From the DAC bench of ``{signoff}``, with the array's p-well current as OUT's load. Code 0 and code "
              "31 are the output at those codes. INL and DNL are end-point figures, for which the specification "
              "allows 0.5 LSB. The loaded error is the largest distance of any code from its ideal -k/31 of VNEG. "
              "The DAC's own current counts its VDD, VNEG and well diodes, without the array's current into OUT. "
              "Codes 1 to 30 draw the string's current, and their cost is the counted current above the chosen code's.",
              "",
              simple_table(["Corner", "Code 0 (mV)", "Code 31 (mV)", "LSB (mV)", "INL (LSB)", "DNL (LSB)",
                            "Loaded error (mV)", "Own at 0 (nA)", "Own at 31 (nA)", "Own at 1 to 30, least (uA)",
                            "greatest (uA)", "Cost of 1 to 30, least (uA)", "greatest (uA)"], rows), ""]
    for name in ("tt_27_1v80", "ff_125_1v98"):
        if name not in items:
            continue
        item = items[name]
        rows = [[code, f"{row['transistor_v'] * 1e3:.2f}", f"{row['static_ua']:.4f}",
                 f"{row['pwell_na'] + row['nwell_na']:.3f}", f"{item['totals'][code]:.2f}"]
                for code, row in enumerate(item["codes"])]
        lines += [f"Every code at {name}. The supply current is the DAC's VDD and VNEG, the array's current into OUT "
                  "included.", "",
                  simple_table(["Code", "OUT (mV)", "VDD and VNEG (uA)", "DAC wells (nA)", "Counted (nA)"], rows), ""]

    # Wake-up
    lines += _section("Moving the p-well into bias")
    rows = [[name, f"{run['vpw_end_mv']:.1f}", f"{run['time_ns']:.1f}", f"{run['charge_pc']:.3f}",
             f"{run['vneg_charge_pc']:.3f}", f"{run['start_na']:.2f}", f"{run['end_na']:.2f}", f"{run['idle_us']:.2f}"]
            for name, run in figures["wakeup"].items()]
    lines += [f"The wake-up bench of ``{signoff}`` holds the extracted array on OUT of the extracted dac_5b with both "
              f"blocks' well diodes. It steps the code from 0 to {WAKE_CODE} in one transient of {STEPS} fixed steps "
              f"of {STEP_NS:g} ns. The time runs from the code step until VPW stays within half an LSB "
              f"({BAND * 1e3:.2f} mV) of its final operating point. The charge is what every counted source draws "
              "beyond its final standby current from the step to the end of the run. Biasing repays that charge "
              "after the idle period, which is the charge over the counted current that the bias saves against "
              "code 0 (Adaptive Body Biasing technical note, section 6).", "",
              simple_table(["Corner", "VPW at the end (mV)", "Time (ns)", "Charge (pC)", "From VNEG (pC)",
                            "At code 0 (nA)", f"At code {WAKE_CODE} (nA)", "Shortest idle period (us)"], rows), ""]
    return "\n".join(lines).rstrip() + "\n"


def _nearest(figures):
    """The largest distance in V of any corner's chosen VPW from the nearest swept bias."""
    return max(min(abs(item["split"]["vpw"] - bias) for bias in figures["sweep"][name])
               for name, item in figures["corners"].items())


def _section(title):
    return [title, "-" * len(title), ""]


def plots(figures, folder):
    """One PNG a temperature: the array's counted current against VPW and each code with the DAC added."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.ticker import NullFormatter, ScalarFormatter

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    items, sweep = figures["corners"], figures["sweep"]
    paths = []
    for temperature in sorted({item["corner"]["temp"] for item in items.values()}):
        figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
        for name, item in items.items():
            corner = item["corner"]
            if corner["temp"] != temperature:
                continue
            biases = sorted(sweep[name])
            counted = [sweep[name][bias]["Counted"] for bias in biases]
            line, = axes.semilogy(biases, counted, "-" if corner["vdd"] > 1.8 else "--",
                                  label=f"{corner['process']}, {corner['vdd']:g} V")
            outputs = [row["transistor_v"] for row in item["codes"]]
            axes.semilogy(outputs, item["totals"], ".", color=line.get_color(), markersize=3)
            axes.semilogy([outputs[item["best"]]], [item["totals"][item["best"]]], "*", color=line.get_color(),
                          markersize=10)
        axes.axvspan(VNEG, 0, color="0.9", zorder=0)
        axes.set_xlabel("VPW (V)")
        axes.set_ylabel("counted standby current (nA)")
        axes.yaxis.set_major_formatter(ScalarFormatter())
        axes.yaxis.set_minor_formatter(NullFormatter())
        axes.set_title(f"sram_16x16 with dac_5b at {temperature:g} C", fontsize=10)
        axes.grid(True, which="both", alpha=0.3)
        axes.legend(fontsize=7)
        figure.text(0.01, 0.01, f"{figures['runs']['leakage']}; {figures['runs']['signoff']}", fontsize=5)
        figure.tight_layout()
        path = folder / f"datasheet-{'m' if temperature < 0 else ''}{abs(temperature):g}c.png"
        figure.savefig(path, metadata={"Software": None})
        plt.close(figure)
        paths.append(path)
    return paths


def write(args, same_design=runs.same_design, describe=runs.describe):
    """Read every source and write the document and its plots; nothing is written when a source fails."""
    out = Path(args.out)
    print(f"datasheet: reading {args.signoff}, {args.leakage}, {args.load} and {args.mc}", flush=True)
    figures = collect(args, same_design, describe)
    paths = plots(figures, out.parent)
    out.write_text(document(figures, paths))
    print(f"datasheet: wrote {out} and {', '.join(str(path) for path in paths)}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.datasheet", description=__doc__)
    parser.add_argument("--signoff", default="build/signoff/sram", help="the folder of a run of signoff/sram.toml")
    parser.add_argument("--leakage", default="doc/leakage-table.rst", help="the table that make leakage writes")
    parser.add_argument("--load", default="benches/pwell-load.csv", help="the p-well load table that make leakage writes")
    parser.add_argument("--mc", default="doc/read-snm-mc.rst", help="the read SNM table that make mc writes")
    parser.add_argument("--limits", default="signoff/sram.limits.toml", help="the limits file with the corners")
    parser.add_argument("--build", default="build", help="the build folder with spice/")
    parser.add_argument("--root", default=".", help="the project's root, for git and the run's inputs")
    parser.add_argument("--out", default="doc/datasheet.rst", help="the document to write")
    args = parser.parse_args(argv)
    try:
        write(args)
    except MeasureError as error:
        print(f"datasheet: {error}; nothing written", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
