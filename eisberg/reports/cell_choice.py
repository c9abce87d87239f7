"""The cell choice table: the small cell of attempt 2 and the kept cell, each at VPW 0 V and at its chosen code."""
import argparse
import json
import sys
from pathlib import Path

from eisberg.benches import area
from eisberg.reports import runs
from eisberg.reports.dac_table import read_codes
from eisberg.reports.datasheet import FULL, MARGINS, chosen, code_totals, read_sweep
from eisberg.reports.leakage_table import corners
from eisberg.spice.readers import MeasureError, printed_figures
from eisberg.spice.rst import simple_table
from eisberg.spice.values import read_values

CELLS = ("small", "kept")
ARRAYS = {"small": ("sram_16x16{tag}", "sram_2x2{tag}"), "kept": ("sram_16x16", "sram_2x2")}
COLUMNS = {("small", "zero"): "small cell, VPW 0 V", ("small", "code"): "small cell, chosen code",
           ("kept", "zero"): "kept cell, VPW 0 V", ("kept", "code"): "kept cell, chosen code"}
SPEC_RATIO = 2.0

# The leakage table prints its currents to 0.001 nA, so two cells closer than that cannot be told apart
RESOLUTION_NA = 0.001
RATIO_CORNERS = ("ff_125_1v62", "ff_125_1v98")

# The schematic's counted current at VPW 0 V against the extracted sweep's, at one corner
SECOND_CORNER = "ff_125_1v62"
SECOND_TOLERANCE = 0.20


def read_report(path, cells):
    """{cell: area in um2} from signoff's report of the drc and lvs run, each of which must pass every one of
    cells."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        report = json.loads(path.read_text())
        checks, figures = report["checks"], report["figures"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: cannot read the report ({error})") from None
    for check in ("drc", "lvs"):
        found = checks.get(check)
        if not isinstance(found, dict) or found.get("status") != "pass":
            raise MeasureError(f"{path}: {check} did not pass")
        names = {item.get("name") for item in found.get("items", [])}
        missing = [cell for cell in cells if cell not in names]
        if missing:
            raise MeasureError(f"{path}: {check} holds no item of {', '.join(missing)}")
    areas = {}
    for cell in cells:
        figure = figures.get(f"{cell}.area_um2")
        value = figure.get("value") if isinstance(figure, dict) else figure
        if not isinstance(value, (int, float)) or value <= 0:
            raise MeasureError(f"{path}: no area of {cell}")
        areas[cell] = float(value)
    return areas


def least_margin(values, row):
    """The least nominal value of a margin row over every corner and bias, with its place."""
    found = [value for value in values if value["row"] == row and value["sample"] is None]
    if not found:
        raise MeasureError(f"no nominal value of {row}")
    return min(found, key=lambda value: value["value"])


def corner_figures(sweep, reference, folder, known):
    """{corner: {zero, code, best}} of one cell: its array alone at VPW 0 V, and its least counted current with
    the DAC counted and the code that gives it."""
    found = {}
    for name in known:
        codes = read_codes(Path(folder) / name / "codes.csv")
        if len(codes) != FULL + 1:
            raise MeasureError(f"{folder}/{name}: {len(codes)} codes in the DAC run, expected {FULL + 1}")
        totals = code_totals(sweep[name], codes)
        best = chosen(totals)
        found[name] = {"zero": reference[name], "code": totals[best], "best": best}
    return found


def least_column(figures):
    """The column of least current at one corner; of equal currents the earlier column."""
    options = [((cell, kind), figures[cell][kind]) for cell in CELLS for kind in ("zero", "code")]
    return min(options, key=lambda option: option[1])[0]


def lesser_cell(figures, resolution=RESOLUTION_NA):
    """The cell whose least current at one corner is lower, or None where the two lie within resolution."""
    least = {cell: min(figures[cell]["zero"], figures[cell]["code"]) for cell in CELLS}
    if abs(least["small"] - least["kept"]) <= resolution:
        return None
    return min(CELLS, key=lambda cell: least[cell])


def second_simulation(extracted_na, schematic_na, tolerance=SECOND_TOLERANCE):
    """The relative gap of the schematic's figure from the extracted one, refused past the tolerance."""
    if extracted_na <= 0 or schematic_na <= 0:
        raise MeasureError(f"currents of {extracted_na:g} and {schematic_na:g} nA cannot be compared")
    gap = schematic_na / extracted_na - 1
    if abs(gap) > tolerance:
        raise MeasureError(f"at {SECOND_CORNER} the schematic counts {schematic_na:.4g} nA at VPW 0 V and the "
                           f"extracted sweep {extracted_na:.4g} nA, {gap:+.1%} apart, past {tolerance:.0%}")
    return gap


def collect(folder, signoff, gds, tag, limits, same_design=runs.same_design, footprint=area.footprint):
    """Every figure that the document needs, from the runs of make cell-choice-runs."""
    folder = Path(folder)
    commit_file = folder / "commit"
    if not commit_file.is_file():
        raise MeasureError(f"{commit_file}: no such file; make cell-choice-runs writes it")
    commit = commit_file.read_text().strip()
    if commit.endswith(runs.LOCAL) or not runs.RUN.search(f"on commit {commit}"):
        raise MeasureError(f"{commit_file}: '{commit}' is not a run of a commit")
    known = corners(limits)
    names = {cell: [name.format(tag=tag) for name in ARRAYS[cell]] for cell in CELLS}
    areas = read_report(Path(signoff) / "report.json", [*names["small"], names["kept"][0]])
    sweeps, figures = {}, {}
    for cell in CELLS:
        table = folder / f"{cell}-leakage.rst"
        named = runs.commits_named(table.read_text(errors="replace") if table.is_file() else "", table)
        for other in named:
            if other != commit and not same_design(commit, other):
                raise MeasureError(f"{table}: a run of commit {other}, another design than commit {commit}")
        sweeps[cell] = read_sweep(table, known)
        dac = folder / "benches" / "spec" / ("dac" if cell == "small" else "dac_kept")
        figures[cell] = corner_figures(*sweeps[cell], dac, known)
    margins = {"small": read_values(folder / "benches" / "spec" / "values.csv", set(MARGINS)),
               "kept": read_values(folder / "kept-margins" / "spec" / "values.csv", set(MARGINS))}
    bits = {cell: footprint(gds, names[cell][1]) for cell in CELLS}
    schematic = printed_figures(folder / "schematic" / "spec" / "sweep_schematic" / SECOND_CORNER / "command.log")
    if "i0_na" not in schematic:
        raise MeasureError(f"{folder / 'schematic'}: the schematic run printed no i0_na")
    gap = second_simulation(sweeps["small"][1][SECOND_CORNER], schematic["i0_na"])
    return {"commit": commit, "known": known, "names": names, "figures": figures,
            "areas": {cell: areas[names[cell][0]] for cell in CELLS},
            "bits": {cell: bits[cell][0] * bits[cell][1] for cell in CELLS},
            "margins": {cell: {row: least_margin(margins[cell], row) for row in MARGINS} for cell in CELLS},
            "second": {"extracted": sweeps["small"][1][SECOND_CORNER], "schematic": schematic["i0_na"], "gap": gap}}


def _nanoamps(value):
    return f"{value:.4g}"


def choice_paragraph(collected):
    """The generated advice: which cell draws the least at each temperature, which is smaller, which meets 2x."""
    figures, known = collected["figures"], collected["known"]
    winners = {name: lesser_cell({cell: figures[cell][name] for cell in CELLS}) for name in known}
    sentences = []
    for temperature in sorted({corner["temp"] for corner in known.values()}):
        here = [name for name, corner in known.items() if corner["temp"] == temperature]
        counts = []
        for cell in CELLS:
            names = [name for name in here if winners[name] == cell]
            if names:
                counts.append(f"the {cell} cell draws less at {len(names)} ({', '.join(names)})")
        same = [name for name in here if winners[name] is None]
        if same:
            counts.append(f"the two lie within {RESOLUTION_NA:g} nA at {len(same)} ({', '.join(same)})")
        sentences.append(f"Of the {len(here)} corners at {temperature:g} C, " + ", and ".join(counts) + ".")
    bits, areas = collected["bits"], collected["areas"]
    sentences.append(f"The small cell takes {bits['small']:.3f} um2 a bit against {bits['kept']:.3f} um2, and its "
                     f"sram_16x16 {areas['small']:.1f} um2 against {areas['kept']:.1f} um2.")
    ratios = {cell: {name: figures[cell][name]["zero"] / figures[cell][name]["code"] for name in RATIO_CORNERS}
              for cell in CELLS}
    meets = {cell: all(value >= SPEC_RATIO for value in ratios[cell].values()) for cell in CELLS}
    for cell in CELLS:
        listed = " and ".join(f"{ratios[cell][name]:.2f} at {name}" for name in RATIO_CORNERS)
        sentences.append(f"The {cell} cell's ratio of its current at VPW 0 V to that at its chosen code is {listed}, "
                         f"so it {'meets' if meets[cell] else 'misses'} the specification's {SPEC_RATIO:g}x.")
    kept_wins = [name for name in known if winners[name] == "kept"]
    if not meets["kept"]:
        advice = ["Neither cell meets the specification's ratio at both ff corners at 125 C."]
    elif not kept_wins:
        advice = ["The kept cell draws less than the small cell at no corner. Its one gain is the specification's "
                  "ratio, so choose it where you must meet that ratio, and choose the small cell for the least "
                  "standby current and the least area."]
    else:
        advice = [f"Choose the kept cell where you must meet the specification's ratio or work near "
                  f"{', '.join(kept_wins)}, where it draws less, and the small cell for the least area and at the "
                  "corners where the table marks it."]
    return " ".join(sentences + advice)


def document(collected):
    """The generated RST text, which the datasheet includes."""
    figures, known, names = collected["figures"], collected["known"], collected["names"]
    run = f"make cell-choice-runs on commit {collected['commit']}"
    note = {"small": " (small cell draws less)", "kept": "", None: f" (both cells within {RESOLUTION_NA:g} nA)"}
    lines = []
    for name in known:
        here = {cell: figures[cell][name] for cell in CELLS}
        cell, kind = least_column(here)
        lesser = lesser_cell(here)
        lines.append([name, _nanoamps(here["small"]["zero"]), f"{here['small']['best']}", _nanoamps(here["small"]["code"]),
                      _nanoamps(here["kept"]["zero"]), f"{here['kept']['best']}", _nanoamps(here["kept"]["code"]),
                      COLUMNS[(cell, kind)] + note[lesser]])
    table = simple_table(["Corner", "Small, 0 V (nA)", "Small code", "Small, code (nA)", "Kept, 0 V (nA)", "Kept code",
                          "Kept, code (nA)", "Least"], lines)
    cells = []
    for cell in CELLS:
        margins = collected["margins"][cell]
        cells.append([f"{cell} ({names[cell][0]})", f"{collected['bits'][cell]:.3f}", f"{collected['areas'][cell]:.1f}",
                      *(f"{margins[row]['value']:.1f} at {margins[row]['corner']} {margins[row]['at']}"
                        for row in MARGINS)])
    second = collected["second"]
    return "\n".join([
        ".. Generated by python3 -m eisberg.reports.cell_choice from the runs named below. Do not edit by hand.", "",
        f"The figures come from ``{run}``. The small cell is the leakage study's attempt 2 (pull-down 0.64/0.15, "
        "access 0.42/0.15, pull-up 0.42/0.35), built by the compiler's size inputs and signed off with drc and lvs "
        "in that run. The kept cell is attempt 3. Both arrays are swept over VPW on their extracted netlists at "
        "every corner, and dac_5b is loaded by each array's own p-well current. At 0 V is the array alone with VPW "
        "tied to ground and no DAC. At the chosen code the DAC's every current is counted, as in the table of "
        "chosen codes above. Least names the column of least current, and says where the small cell draws less than "
        f"the kept cell or the two lie within {RESOLUTION_NA:g} nA, the leakage table's resolution.", "",
        table, "",
        "Each cell's footprint a bit, its sram_16x16's drawn area from lvs, and its least margins over the 19 "
        "corners and the benches' biases, in mV, on its extracted sram_2x2.", "",
        simple_table(["Cell", "Bit (um2)", "Array (um2)", *(f"Least {title} (mV)" for title in MARGINS.values())],
                     cells), "",
        choice_paragraph(collected), "",
        f"A second simulation holds one figure. On the schematic netlist of the small sram_16x16 at {SECOND_CORNER} "
        f"the same sweep counts {second['schematic']:.4g} nA at VPW 0 V, against {second['extracted']:.4g} nA on the "
        f"extracted netlist, {second['gap']:+.1%} apart, within the {SECOND_TOLERANCE:.0%} that the generator allows."])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.reports.cell_choice", description=__doc__)
    parser.add_argument("--runs", required=True, help="the folder of make cell-choice-runs")
    parser.add_argument("--signoff", required=True, help="signoff's folder of the drc and lvs run")
    parser.add_argument("--gds", required=True, help="the folder of the built GDS files")
    parser.add_argument("--small-tag", required=True, help="the compiler's name tag of the small cell's sizes")
    parser.add_argument("--limits", required=True, help="the limits file of the corners")
    parser.add_argument("--out", required=True, help="the RST file to write")
    args = parser.parse_args(argv)
    try:
        text = document(collect(args.runs, args.signoff, args.gds, args.small_tag, args.limits))
    except MeasureError as error:
        print(f"cell_choice: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text + "\n")
    print(f"cell_choice: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
