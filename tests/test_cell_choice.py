"""The cell choice table's writer on hand-made runs."""
import json

import pytest

from eisberg.benches.dac_bench import CODE_COLUMNS
from eisberg.reports import cell_choice
from eisberg.reports.datasheet import SUMMARY_HEADERS, SWEEP_HEADERS
from eisberg.spice.readers import MeasureError
from eisberg.spice.rst import simple_table

TAG = "_640_150_420_150_420_350"
COMMIT = "abcdef1"
CORNERS = {"tt_27_1v80": (27, 1.8), "ss_m40_1v62": (-40, 1.62), "ff_125_1v62": (125, 1.62), "ff_125_1v98": (125, 1.98)}

# The VDD current of each array at VPW 0 and -0.6 V in nA; the kept cell answers the bias more
SWEEPS = {"small": {"tt_27_1v80": (0.3, 0.2), "ss_m40_1v62": (0.1, 0.1), "ff_125_1v62": (70.0, 69.8),
                    "ff_125_1v98": (80.0, 79.9)},
          "kept": {"tt_27_1v80": (0.8, 0.4), "ss_m40_1v62": (0.2, 0.2), "ff_125_1v62": (200.0, 80.0),
                   "ff_125_1v98": (230.0, 90.0)}}
DAC_END_NA = 0.5
DAC_INTERIOR_NA = 900.0


def sweep_table(cell):
    rows, summary = [], []
    for corner, (zero, biased) in SWEEPS[cell].items():
        for volts, current in ((0, zero), (-0.6, biased)):
            rows.append([corner, f"{volts:g}", f"{current:.4f}", "0.0000", "0.0000", "0.0000", "0.0000",
                         f"{current:.4f}", "0.0000", f"{current:.4f}", ""])
        summary.append([corner, f"{zero:.4f}", f"{biased:.4f}", "-0.6", f"{zero / biased:.3f}"])
    return "\n".join([f"Figures of ``make cell-choice-runs on commit {COMMIT}``.", "",
                      simple_table(SUMMARY_HEADERS, summary), "", simple_table(SWEEP_HEADERS, rows), ""])


def codes_csv():
    lines = [",".join(CODE_COLUMNS)]
    for code in range(32):
        volts = -0.6 * code / 31
        dac = DAC_END_NA if code in (0, 31) else DAC_INTERIOR_NA
        lines.append(",".join(str(value) for value in (code, volts, volts, 0, 1, dac, 0, 0, 0, 0)))
    return "\n".join(lines) + "\n"


def values_csv(least):
    lines = ["row,where,value,unit,netlist"]
    for corner in CORNERS:
        for row, value in (("hold_snm", 500), ("read_snm", 200), ("write_margin", 800)):
            for bias in ("0", "-0.6"):
                lines.append(f"{row},{corner} vpw={bias},{value + (least if corner == 'ss_m40_1v62' else 0)},mV,layout")
    return "\n".join(lines) + "\n"


def make_runs(folder):
    runs, signoff = folder / "choice", folder / "signoff"
    runs.mkdir()
    (runs / "commit").write_text(COMMIT + "\n")
    for cell, bench in (("small", "dac"), ("kept", "dac_kept")):
        (runs / f"{cell}-leakage.rst").write_text(sweep_table(cell))
        for corner in CORNERS:
            path = runs / "benches" / "spec" / bench / corner / "codes.csv"
            path.parent.mkdir(parents=True)
            path.write_text(codes_csv())
    (runs / "benches" / "spec" / "values.csv").write_text(values_csv(-100))
    (runs / "kept-margins" / "spec").mkdir(parents=True)
    (runs / "kept-margins" / "spec" / "values.csv").write_text(values_csv(-50))
    log = runs / "schematic" / "spec" / "sweep_schematic" / "ff_125_1v62" / "command.log"
    log.parent.mkdir(parents=True)
    log.write_text("leakage: sram_16x16 at ff_125_1v62\ni0_na = 72.0\nibias_na = 50.0\n")
    signoff.mkdir()
    cells = [f"sram_16x16{TAG}", f"sram_2x2{TAG}", "sram_16x16"]
    items = [{"name": cell, "status": "pass", "text": "match"} for cell in cells]
    report = {"checks": {"drc": {"status": "pass", "items": items}, "lvs": {"status": "pass", "items": items}},
              "figures": {f"{cell}.area_um2": {"value": 1000.0 + index} for index, cell in enumerate(cells)}}
    (signoff / "report.json").write_text(json.dumps(report))
    limits = folder / "limits.toml"
    limits.write_text("".join(f'[[corner]]\nname = "{name}"\nprocess = "{name[:2]}"\nvdd = {vdd}\ntemp = {temp}\n\n'
                              for name, (temp, vdd) in CORNERS.items()))
    return runs, signoff, limits


def footprint(gds, cell):
    return (1.0, 2.0) if TAG in cell else (1.4, 2.0)


def collect(runs, signoff, limits, same_design=lambda first, second: True):
    return cell_choice.collect(runs, signoff, "gds", TAG, limits, same_design=same_design, footprint=footprint)


def test_document(tmp_path):
    print("cell choice: every corner, the least marked, the ratios and the second simulation in the text")
    collected = collect(*make_runs(tmp_path))
    text = cell_choice.document(collected)
    assert f"make cell-choice-runs on commit {COMMIT}" in text
    for corner in CORNERS:
        assert corner in text
    # At ff_125_1v62 the kept cell at code 31 counts 80 + 0.5 nA and the small cell alone 70 nA
    assert collected["figures"]["kept"]["ff_125_1v62"] == {"zero": 200.0, "code": 80.5, "best": 31}
    assert collected["figures"]["small"]["ff_125_1v62"]["zero"] == 70.0
    assert "ff_125_1v62  70" in text and "small cell, VPW 0 V (small cell draws less)" in text
    assert "kept cell's ratio of its current at VPW 0 V to that at its chosen code is 2.48 at ff_125_1v62" in text
    assert "so it meets the specification's 2x" in text and "so it misses the specification's 2x" in text
    assert "+2.9%" in text
    assert collected["margins"]["small"]["read_snm"]["value"] == 100
    assert collected["margins"]["kept"]["read_snm"]["value"] == 150
    assert collected["bits"] == {"small": 2.0, "kept": pytest.approx(2.8)}
    assert collected["areas"] == {"small": 1000.0, "kept": 1002.0}


@pytest.mark.parametrize("small, kept, expected", [(1.0, 2.0, "small"), (2.0, 1.0, "kept")])
def test_least_column_in_both_orders(small, kept, expected):
    print(f"cell choice: of {small} and {kept} nA the {expected} cell draws less")
    figures = {"small": {"zero": small, "code": small + 5}, "kept": {"zero": kept + 5, "code": kept}}
    assert cell_choice.least_column(figures)[0] == expected


@pytest.mark.parametrize("schematic, passes", [(119.9, True), (120.1, False), (80.1, True), (79.9, False),
                                               (200.0, False), (50.0, False)])
def test_second_simulation_tolerance(schematic, passes):
    print(f"cell choice: a schematic figure of {schematic} nA against 100 nA {'passes' if passes else 'fails'}")
    if passes:
        assert abs(cell_choice.second_simulation(100.0, schematic)) <= 0.2
    else:
        with pytest.raises(MeasureError):
            cell_choice.second_simulation(100.0, schematic)


@pytest.mark.parametrize("damage, message", [
    ("codes", "no such file"), ("sweep", "no sweep from 0 V"), ("lvs", "lvs did not pass"), ("area", "no area"),
    ("local", "not a run of a commit"), ("values", "not a number"), ("schematic", "no i0_na")])
def test_missing_or_garbled_input_fails(tmp_path, damage, message):
    print(f"cell choice: damaged {damage} must fail")
    runs, signoff, limits = make_runs(tmp_path)
    if damage == "codes":
        (runs / "benches" / "spec" / "dac_kept" / "tt_27_1v80" / "codes.csv").unlink()
    elif damage == "sweep":
        path = runs / "small-leakage.rst"
        path.write_text(path.read_text().replace("ss_m40_1v62", "ss_m40_1v98"))
    elif damage in ("lvs", "area"):
        report = json.loads((signoff / "report.json").read_text())
        if damage == "lvs":
            report["checks"]["lvs"]["status"] = "fail"
        else:
            del report["figures"][f"sram_16x16{TAG}.area_um2"]
        (signoff / "report.json").write_text(json.dumps(report))
    elif damage == "local":
        (runs / "commit").write_text(f"{COMMIT} with local changes\n")
    elif damage == "values":
        path = runs / "benches" / "spec" / "values.csv"
        path.write_text(path.read_text().replace(",500,", ",5OO,", 1))
    elif damage == "schematic":
        path = runs / "schematic" / "spec" / "sweep_schematic" / "ff_125_1v62" / "command.log"
        path.write_text("leakage: failed\n")
    with pytest.raises(MeasureError, match=message):
        collect(runs, signoff, limits)


def test_sweep_of_another_design_fails(tmp_path):
    print("cell choice: a sweep on a commit of another design must fail")
    runs, signoff, limits = make_runs(tmp_path)
    path = runs / "kept-leakage.rst"
    path.write_text(path.read_text().replace(COMMIT, "1234567"))
    assert collect(runs, signoff, limits)
    with pytest.raises(MeasureError, match="another design"):
        collect(runs, signoff, limits, same_design=lambda first, second: False)


@pytest.mark.parametrize("small, kept, expected", [(1.0, 1.0009, None), (1.0009, 1.0, None), (1.0, 1.0011, "small"),
                                                   (1.0011, 1.0, "kept")])
def test_lesser_cell_within_and_past_the_resolution(small, kept, expected):
    print(f"cell choice: {small} against {kept} nA gives {expected}")
    figures = {"small": {"zero": small, "code": small + 1}, "kept": {"zero": kept + 1, "code": kept}}
    assert cell_choice.lesser_cell(figures) == expected


def test_paragraph_names_where_each_cell_draws_less(tmp_path):
    print("cell choice: the paragraph counts each cell's corners and names those where the kept cell draws less")
    collected = collect(*make_runs(tmp_path))
    text = cell_choice.choice_paragraph(collected)
    assert "Of the 1 corners at -40 C, the small cell draws less at 1 (ss_m40_1v62)." in text
    assert "The kept cell draws less than the small cell at no corner." in text
    collected["figures"]["small"]["ff_125_1v98"] = {"zero": 100.0, "code": 99.0, "best": 31}
    text = cell_choice.choice_paragraph(collected)
    assert "the kept cell draws less at 1 (ff_125_1v98)" in text
    assert "work near ff_125_1v98, where it draws less" in text
    collected["figures"]["small"]["ff_125_1v98"] = {"zero": 90.5, "code": 91.0, "best": 0}
    assert "the two lie within 0.001 nA at 1 (ff_125_1v98)" in cell_choice.choice_paragraph(collected)
