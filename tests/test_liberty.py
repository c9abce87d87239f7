"""Liberty libraries: the views configuration, the characterisation's decks and readers, the writer and the comparisons."""
import re

import pytest

from eisberg.benches import characterise
from eisberg.benches.leakage import storage_nodes
from eisberg.reports import liberty_compare as compare
from eisberg.spice import corners
from eisberg.spice.readers import MeasureError
from eisberg.views import liberty, pins

VIEWS = "signoff/views.toml"


def test_views_configuration_restates_the_locked_corners_and_rows(root):
    print("holding signoff/views.toml to the locked corners, rows and the datasheet's chosen codes")
    assert liberty.configuration_problems(root / VIEWS, root / liberty.LIMITS, root / liberty.DATASHEET) == []


@pytest.mark.parametrize("old, new, says", [
    ('name = "tt_m40_1v62"\nprocess = "tt"\nvdd = 1.62', 'name = "tt_m40_1v62"\nprocess = "tt"\nvdd = 1.6',
     "tt_m40_1v62: vdd 1.6"),
    ('params = {vpw = -0.5992}', 'params = {vpw = -0.6}', "chosen -0.5992"),
    ('name = "dac_inl"\nfigure = "dac.inl_lsb"\nmax = 0.5', 'name = "dac_inl"\nfigure = "dac.inl_lsb"\nmax = 0.6',
     "row dac_inl: max 0.6"),
    ('lib = ["views/liberty/tt_27_1v62/eisberg.lib"]', 'lib = ["views/liberty/tt_27_1v98/eisberg.lib"]',
     "corner tt_27_1v62: lib"),
    ('lib = ["views/liberty/ss_27_1v62/eisberg.lib"]', 'lib = ["build/lib/ss_27_1v62/eisberg.lib"]',
     "corner ss_27_1v62: lib"),
    ('lib = ["views/liberty/ff_m40_1v62/eisberg.lib"]\n', '', "corner ff_m40_1v62: lib None"),
    ('name = "pattern_8x8"\nfigure = "pattern_8x8.failures"\nmax = 0', 'name = "pattern_8x8"\nfigure = '
     '"pattern_8x8.failures"\nmax = 1', "row pattern_8x8: max 1, locked 0"),
    ('name = "pattern_32x8"\nfigure = "pattern_32x8.failures"', 'name = "pattern_32x8"\nfigure = "pattern.failures"',
     "row pattern_32x8: figure 'pattern.failures', locked 'pattern_32x8.failures'"),
    ('cell = "sram_32x8"\ncorners = ["tt_27_1v80", "ss_m40_1v62", "ff_125_1v98"]',
     'cell = "sram_32x8"\ncorners = ["tt_27_1v80", "ff_125_1v98"]', "row pattern_32x8: corners"),
])
def test_views_configuration_that_differs_fails(root, tmp_path, old, new, says):
    text = (root / VIEWS).read_text()
    assert old in text
    changed = tmp_path / "views.toml"
    changed.write_text(text.replace(old, new, 1))
    problems = liberty.configuration_problems(changed, root / liberty.LIMITS, root / liberty.DATASHEET)
    print(problems)
    assert any(says in problem for problem in problems)


def test_views_configuration_without_a_corner_fails(root, tmp_path):
    text = (root / VIEWS).read_text()
    start = text.index('[[corner]]\nname = "ss_27_1v98"')
    end = text.index("[[corner]]", start + 1)
    changed = tmp_path / "views.toml"
    changed.write_text(text[:start] + text[end:])
    assert "corner ss_27_1v98 is missing" in liberty.configuration_problems(
        changed, root / liberty.LIMITS, root / liberty.DATASHEET)


DATASHEET_TABLE = """\
===========  ====  =======  ============
Corner       Code  VPW (V)  Counted (nA)
===========  ====  =======  ============
{rows}
===========  ====  =======  ============
"""


@pytest.mark.parametrize("rows, says", [
    ("tt_27_1v80   31    -0.6000  0.509\ntt_27_1v80   0     0.0000   0.509", "given twice"),
    ("tt_27_1v80   31    abc      0.509", "unreadable row"),
    ("", "unreadable row"),
])
def test_garbled_chosen_codes_fail(tmp_path, rows, says):
    path = tmp_path / "datasheet.rst"
    path.write_text(DATASHEET_TABLE.format(rows=rows))
    with pytest.raises(MeasureError, match=says):
        corners.chosen(path)


def test_chosen_codes_and_missing_table(tmp_path):
    path = tmp_path / "datasheet.rst"
    path.write_text(DATASHEET_TABLE.format(rows="ss_m40_1v62  0     0.0011   0.163\ntt_27_1v80   31    -0.6000  0.509"))
    assert corners.chosen(path) == {"ss_m40_1v62": (0, 0.0011), "tt_27_1v80": (31, -0.6)}
    path.write_text("no table\n")
    with pytest.raises(MeasureError, match="0 chosen-code tables"):
        corners.chosen(path)
    with pytest.raises(MeasureError, match="no such file"):
        corners.chosen(tmp_path / "none.rst")


def test_stepped_run_takes_every_corner_of_its_process(root, monkeypatch):
    monkeypatch.chdir(root)
    names = [point.name for point in characterise.points("ss_27_1v62", fresh=False)]
    assert names == ["ss_m40_1v62", "ss_m40_1v98", "ss_27_1v62", "ss_27_1v98", "ss_125_1v62", "ss_125_1v98"]
    assert [point.name for point in characterise.points("tt_125_1v62", fresh=True)] == ["tt_125_1v62"]
    with pytest.raises(MeasureError, match="nokit_corner is not a locked corner"):
        characterise.points("nokit_corner", fresh=False)


PORTS = ["WL0", "WL1", "BL0", "BLB0", "VDD", "VSS", "VPW", "VNW"]


class Wells:
    class Part:
        area, edge = 10.0, 20.0
    dnwell = pwell = nwell_outside = Part()


def _deck(stepped):
    run_points = [characterise.Point("tt_27_1v80", 27, 1.8, -0.6), characterise.Point("tt_125_1v62", 125, 1.62, -0.599)]
    return characterise.array_deck("header.spice", "cells.spice", "sram_1x1", PORTS, Wells(), storage_nodes(1, 1),
                                   run_points, stepped)


def test_stepped_deck_sets_each_point_in_place_and_a_fresh_one_does_not():
    stepped, fresh = _deck(True), _deck(False)
    assert stepped.count("option temp=") == 2 and "option temp=125" in stepped
    assert "alter edrive_bl0 gain=1.62" in stepped and "alter vvdd dc=1.62" in stepped
    assert "option temp" not in fresh and "alter vvdd" not in fresh
    assert "alter vvpw dc=-0.599" in fresh
    assert stepped.count("\ntran ") == 2 and stepped.count("meas tran q_") == 8
    print("each input's slot:", characterise.slots(PORTS))
    assert [slot[0] for slot in characterise.slots(PORTS)] == ["WL0", "WL1", "BL0", "BLB0"]
    assert "= i(vpwell)" in stepped and "i(vpwell_anode)" not in stepped
    assert "\nXdut wl0 wl1 bl0 blb0 VDD VSS VPW VNW sram_1x1\n" in stepped


def _array_output(vdd=1.8, gap=1.8, charge="-2.4e-14", skip=None):
    lines = ["lib point tt_27_1v80 27 1.8 -0.6"]
    lines += [f"lib current {name} -1e-10" for name in characterise.CURRENTS]
    for node in storage_nodes(1, 1):
        for number, probe in enumerate(node.probes("extracted")):
            lines.append(f"lib voltage {probe.removeprefix('xdut.')} {gap if number == 0 else 0}")
    lines += [f"lib charge {port} {charge}" for port in ("WL0", "WL1", "BL0", "BLB0") if port != skip]
    return "\n".join(lines) + "\n"


def test_array_reader_takes_every_figure(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(_array_output())
    point = characterise.Point("tt_27_1v80", 27, 1.8, -0.6)
    readings = characterise.read_array(path, [point], PORTS, storage_nodes(1, 1))
    rows = dict(characterise.array_figures(readings["tt_27_1v80"], point))
    print(rows)
    assert rows["cap_ff BL0"] == pytest.approx(24 / 1.8)
    assert rows["counted_na"] == pytest.approx(0.6)


@pytest.mark.parametrize("text, says", [
    (_array_output(skip="BLB0"), "no charge at tt_27_1v80 for BLB0"),
    (_array_output(gap=1.43), "metastable"),
    (_array_output(charge="abc"), "not a number|abc"),
    ("lib current VDD 1e-9\n", "before the first point"),
])
def test_array_reader_fails_on_a_gap_or_a_metastable_cell(tmp_path, text, says):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(MeasureError, match=says):
        characterise.read_array(path, [characterise.Point("tt_27_1v80", 27, 1.8, -0.6)], PORTS, storage_nodes(1, 1))


def test_cell_at_just_over_the_least_separation_holds(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(_array_output(gap=1.441))
    assert characterise.read_array(path, [characterise.Point("tt_27_1v80", 27, 1.8, -0.6)], PORTS, storage_nodes(1, 1))


@pytest.mark.parametrize("text, says", [
    ("point,name,value\ntt_27_1v80,counted_na,abc\n", "not a number"),
    ("corner,name,value\ntt_27_1v80,counted_na,1\n", "columns"),
    ("point,name,value\ntt_27_1v80,counted_na,1\ntt_27_1v80,counted_na,2\n", "given twice"),
    ("point,name,value\n", "no figures"),
])
def test_garbled_figures_fail(tmp_path, text, says):
    path = tmp_path / "figures.csv"
    path.write_text(text)
    with pytest.raises(MeasureError, match=says):
        liberty.read_figures(path)


def test_codes_table_needs_every_code(tmp_path):
    path = tmp_path / "codes.csv"
    rows = "\n".join(f"{code},0.1,1,0.01,0.001,0" for code in range(31))
    path.write_text("code,vdd_na,vneg_na,load_na,pwell_na,nwell_na\n" + rows + "\n")
    with pytest.raises(MeasureError, match="not 0 to 31"):
        liberty.read_codes(path)


def test_dac_power_by_hand():
    row = {"vdd_na": 1.0, "vneg_na": 10.0, "load_na": 4.0, "pwell_na": 2.0, "nwell_na": 0.5}
    assert liberty.dac_power_nw(row, 1.8, last=False) == pytest.approx(1.8 * 1.5 + 0.6 * 12)
    assert liberty.dac_power_nw(row, 1.8, last=True) == pytest.approx(1.8 * 1.5 + 0.6 * 8)
    assert liberty.when(5, 31) == "B0 & B1 & B2 & B3 & B4"
    assert liberty.when(5, 2) == "!B0 & B1 & !B2 & !B3 & !B4"


def _lef_pins(root):
    return {cell: pins.read_pins(root / "views" / "lef" / f"{cell}.lef")[1] for cell in liberty.CELLS}


def _array_figures(rows, columns, power, wl_cap):
    figures = {"counted_na": 30.0, "power_nw": power}
    figures.update({f"cap_ff WL{row}": wl_cap for row in range(rows)})
    figures.update({f"cap_ff {kind}{column}": 13.3 for kind in ("BL", "BLB") for column in range(columns)})
    return figures


def _library(root, array_power=50.0, wl_cap=42.0, commit="0123abc"):
    arrays = {"sram_8x8": _array_figures(8, 8, 12.0, 21.0), "sram_16x16": _array_figures(16, 16, array_power, wl_cap),
              "sram_32x8": _array_figures(32, 8, 48.0, 80.0)}
    dac = {f"cap_ff B{bit}": 13.2 for bit in range(5)}
    codes = [{"code": code, "vdd_na": 0.002, "vneg_na": 0.007 if code in (0, 31) else 972.0, "load_na": 0.005,
              "pwell_na": 0.0, "nwell_na": 0.0} for code in range(32)]
    corner = corners.locked(root / liberty.LIMITS)["tt_27_1v80"]
    areas = {"sram_8x8": 900.0, "sram_16x16": 3066.0, "sram_32x8": 2900.0, "dac_5b": 5290.0}
    return liberty.library("tt_27_1v80", corner, -0.6, arrays, dac, codes, areas, _lef_pins(root), commit, ["a test"])


def _deck_reading(vdd_na, vneg_na, load_na, pwell_na, nwell_na):
    return {"current": {"DACVDD": vdd_na * 1e-9, "VNEG": -vneg_na * 1e-9, "TODAC": load_na * 1e-9,
                        "DACPWELL": pwell_na * 1e-9, "DACNWELL": nwell_na * 1e-9}}


def test_dac_codes_of_the_leakage_deck_by_hand():
    print("liberty compare: code 16 counts VNEG's whole current, code 31 takes the array's out of it")
    reading = _deck_reading(1.0, 1000.0, 4.0, 2.0, 0.5)
    assert compare.dac_power_nw(reading, 1.98, 16) == pytest.approx(1.98 * 1.5 + 0.6 * 1002.0)
    assert compare.dac_power_nw(reading, 1.98, 31) == pytest.approx(1.98 * 1.5 + 0.6 * 998.0)


@pytest.mark.parametrize("factor, passes", [(2.0, False), (0.5, False), (1.049, True), (0.951, True),
                                            (1.051, False), (0.949, False)])
def test_dac_code_16_off_the_leakage_deck(factor, passes):
    second = compare.dac_power_nw(_deck_reading(0.3, 990.0, 0.02, 0.01, 0.0), 1.98, 16)
    problem = compare.check_leakage(second * factor, second, "dac_5b code 16 at ff_125_1v98")
    print(f"liberty compare: code 16 at {factor} of the deck: {problem}")
    assert (problem is None) == passes


@pytest.mark.parametrize("rows, columns", [(8, 8), (16, 16), (32, 8)])
def test_array_levels_of_every_array(rows, columns):
    levels = compare.array_levels(rows, columns)
    assert levels[f"BL{columns - 1}"] == 1.8 and f"BL{columns}" not in levels
    assert levels[f"xrow{rows - 1}_xbit{columns - 1}_q"] in (0.0, 1.8)
    assert levels["xrow0_xbit0_q"] == 1.8 and levels["xrow0_xbit0_qb"] == 0.0


def test_library_reads_back(root, tmp_path):
    path = tmp_path / "eisberg.lib"
    path.write_text(_library(root))
    cells = compare.read_library(path)
    print("liberty: cells", sorted(cells))
    assert sorted(cells) == sorted(liberty.CELLS)
    assert cells["sram_16x16"]["capacitance"]["WL3"] == pytest.approx(0.042)
    assert cells["sram_16x16"]["leakage"] == {"": 50.0}
    assert cells["sram_32x8"]["capacitance"]["BLB7"] == pytest.approx(0.0133)
    assert cells["sram_8x8"]["leakage"] == {"": 12.0}
    assert len(cells["dac_5b"]["leakage"]) == 32
    assert cells["dac_5b"]["leakage"][liberty.when(5, 31)] == pytest.approx(1.8 * 0.002 + 0.6 * 0.002)
    assert "VPW" not in cells["sram_16x16"]["capacitance"]
    assert "/* Runs: make lib on commit 0123abc */" in path.read_text().splitlines()[:3]
    assert liberty.read_leakage(path, "sram_32x8") == 48.0


def test_library_without_a_capacitance_fails(root):
    arrays = {cell: {"counted_na": 30.0, "power_nw": 50.0} for cell in liberty.ARRAYS}
    with pytest.raises(MeasureError, match="no capacitance of sram_8x8 pins WL0"):
        liberty.library("tt_27_1v80", corners.locked(root / liberty.LIMITS)["tt_27_1v80"], -0.6, arrays, {},
                        [], {}, _lef_pins(root), "0123abc", [])


@pytest.mark.parametrize("stepped, fresh, passes", [(100.9, 100.0, True), (101.1, 100.0, False),
                                                    (100.0, 100.9, True), (100.0, 101.1, False)])
def test_stepped_against_fresh_just_inside_and_past_one_percent(stepped, fresh, passes):
    problems = compare.stepped_against_fresh({"counted_na": stepped, "cap_ff WL0": 42.0},
                                             {"counted_na": fresh, "cap_ff WL0": 42.0})
    assert (problems == []) == passes


def test_stepped_against_fresh_needs_every_figure():
    assert compare.stepped_against_fresh({"counted_na": 1.0}, {"counted_na": 1.0, "cap_ff WL0": 42.0}) == [
        "cap_ff WL0: given by one run only"]


@pytest.mark.parametrize("found, hand, passes", [(42.0, 42.0, True), (84.0, 42.0, False), (21.0, 42.0, False),
                                                 (54.5, 42.0, True), (54.7, 42.0, False), (29.5, 42.0, True),
                                                 (29.3, 42.0, False)])
def test_capacitance_against_hand_sum(found, hand, passes):
    assert (compare.check_hand(found, hand, "WL0") is None) == passes


@pytest.mark.parametrize("found, second, passes", [(100.0, 100.0, True), (200.0, 100.0, False),
                                                   (50.0, 100.0, False), (104.9, 100.0, True), (105.1, 100.0, False),
                                                   (100.0, 104.9, True), (100.0, 105.4, False)])
def test_leakage_against_the_leakage_deck(found, second, passes):
    assert (compare.check_leakage(found, second, "sram_16x16") is None) == passes


def test_library_with_twice_the_leakage_fails_the_comparison(root, tmp_path):
    path = tmp_path / "eisberg.lib"
    path.write_text(_library(root, array_power=100.0, wl_cap=84.0))
    cells = compare.read_library(path)
    assert compare.check_leakage(cells["sram_16x16"]["leakage"][""], 50.0, "sram_16x16") is not None
    assert compare.check_hand(cells["sram_16x16"]["capacitance"]["WL0"] * 1000, 42.0, "WL0") is not None


HAND_NETLIST = """\
* a word line, two nfet_01v8 gates and one diffusion by hand
.subckt hand WL BL
X0 q WL BL VPW sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.1 as=0.15 ps=1.3 w=1 l=0.15
X1 qb WL BL VPW sky130_fd_pr__nfet_01v8 ad=0.35 pd=2.1 as=0.15 ps=1.3 w=1 l=0.15
C0 WL VSS 5e-15
C1 BL VSS 2e-15
.ends
"""


def test_hand_sum_of_a_word_line_by_hand(tmp_path):
    path = tmp_path / "hand.spice"
    path.write_text(HAND_NETLIST)
    oxide, overlap, offset = compare.GATES["sky130_fd_pr__nfet_01v8"]
    channel = compare.EPSILON_OX / oxide * 1e-6 * (0.15e-6 - 2 * offset) * (1.8 - 0.5) / 1.8
    expected = (5e-15 + 2 * (2 * overlap * 1e-6) + channel) * 1e15
    print(f"one channel of {channel * 1e15:.3f} fF, in all {expected:.3f} fF")
    found = compare.hand_capacitance(path, "WL", {"q": 0.0, "qb": 1.8, "BL": 1.8}, 1.8, -0.6)
    assert found == pytest.approx(expected)
    bit_line = compare.hand_capacitance(path, "BL", {}, 1.8, -0.6)
    assert bit_line > 2.0


def test_hand_sum_of_an_unknown_net_or_model_fails(tmp_path):
    path = tmp_path / "hand.spice"
    path.write_text(HAND_NETLIST)
    with pytest.raises(MeasureError, match="nothing lies on WL9"):
        compare.hand_capacitance(path, "WL9", {}, 1.8, -0.6)
    path.write_text(HAND_NETLIST.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_nokit"))
    with pytest.raises(MeasureError, match="no gate parameters"):
        compare.hand_capacitance(path, "WL", {}, 1.8, -0.6)


def test_garbled_library_fails(tmp_path):
    path = tmp_path / "eisberg.lib"
    path.write_text("library (x) {\n}\n")
    with pytest.raises(MeasureError, match="no cell"):
        compare.read_library(path)
    with pytest.raises(MeasureError, match="no such file"):
        compare.read_library(tmp_path / "none.lib")
    path.write_text("library (x) {\n  cell (a) {\n    dont_use : true;\n  }\n}\n")
    with pytest.raises(MeasureError, match="has no area"):
        compare.read_library(path)


def test_every_array_input_has_a_slot_in_order():
    ports = [f"WL{row}" for row in range(16)] + [f"BL{column}" for column in range(16)] + [
        f"BLB{column}" for column in range(16)] + ["VDD", "VSS", "VPW", "VNW"]
    found = characterise.slots(ports)
    assert len(found) == 48
    starts = [start for _, start, *_ in found]
    assert starts == sorted(starts) and len(set(starts)) == 48
    assert all(re.fullmatch(r"(WL|BLB?)\d+", port) for port, *_ in found)


def test_subcircuit_found_through_an_include(tmp_path):
    from eisberg.benches.leakage import subcircuit_lines
    (tmp_path / "cell.spice").write_text(".subckt cell A B\nR0 A B 1k\n.ends\n")
    (tmp_path / "cells.spice").write_text('* the cells of a bench\n.include "cell.spice"\n')
    assert subcircuit_lines(tmp_path / "cells.spice", "cell") == (["A", "B"], [["R0", "A", "B", "1k"]])
    (tmp_path / "cells.spice").write_text('.include "none.spice"\n')
    with pytest.raises(MeasureError, match="no complete subcircuit cell"):
        subcircuit_lines(tmp_path / "cells.spice", "cell")


def test_corners_left_out_are_those_with_no_lib(root, tmp_path):
    assert liberty.left_out(root / VIEWS) == set()
    views = tmp_path / "views.toml"
    text = (root / VIEWS).read_text()
    views.write_text(text.replace('lib = ["views/liberty/ff_27_1v62/eisberg.lib"]\n', ""))
    assert liberty.left_out(views) == {"ff_27_1v62"}
    with pytest.raises(MeasureError, match="cannot read"):
        liberty.left_out(tmp_path / "none.toml")


def test_writer_needs_every_corner_that_is_not_left_out(root, tmp_path):
    inputs = tmp_path / "inputs"
    for kind in [*(f"array/{cell}" for cell in liberty.ARRAYS), "dac"]:
        (inputs / kind).mkdir(parents=True)
        (inputs / kind / "ff_125_1v98.csv").write_text("point,name,value\nff_125_1v98,counted_na,1\n")
    views = tmp_path / "views.toml"
    views.write_text("".join(f'[[corner]]\nname = "{name}"\nlib = ["x"]\n'
                             for name in corners.locked(root / liberty.LIMITS)))
    with pytest.raises(MeasureError, match="no characterisation of sram_8x8 at tt_27_1v80"):
        liberty.write(inputs, root / "views" / "lef", tmp_path / "lib", "0123abc", root / liberty.LIMITS,
                      root / liberty.DATASHEET, views)
    views.write_text("".join(f'[[corner]]\nname = "{name}"\n' for name in corners.locked(root / liberty.LIMITS)))
    with pytest.raises(MeasureError, match="ff_125_1v98 is characterised, but"):
        liberty.write(inputs, root / "views" / "lef", tmp_path / "lib", "0123abc", root / liberty.LIMITS,
                      root / liberty.DATASHEET, views)


def _views_without(root, tmp_path, corners_left_out=(), cells_left_out=()):
    text = (root / VIEWS).read_text()
    for corner in corners_left_out:
        text = text.replace(f'lib = ["views/liberty/{corner}/eisberg.lib"]\n', "")
    for cell in cells_left_out:
        text = text.replace(f'"{cell}", ', "", 1)
    views = tmp_path / "views.toml"
    views.write_text(text)
    return views


ROW = ("eisberg:view:liberty  no library at ss_m40_1v62 and ff_27_1v98, and none of sram_32x8, since make lib has "
       "not run there\n")


def test_pending_row_names_every_corner_and_array_with_no_library(root, tmp_path):
    print("liberty: the pending row names exactly the corners and arrays with no library")
    assert liberty.pending_problems(root / "signoff" / "pending", root / VIEWS) == []
    views = _views_without(root, tmp_path, ("ss_m40_1v62", "ff_27_1v98"), ("sram_32x8",))
    pending = tmp_path / "pending"
    pending.write_text(ROW)
    assert liberty.pending_problems(pending, views) == []


@pytest.mark.parametrize("change, message", [
    (("ff_27_1v98", "ff_27_1v62"), "does not name ff_27_1v98"),
    (("ss_m40_1v62 and", "ss_m40_1v62, tt_125_1v98 and"), "names tt_125_1v98, which has a library"),
    (("sram_32x8", "dac_5b"), "does not name sram_32x8"),
    (("of sram_32x8", "of sram_32x8 and sram_16x16"), "names sram_16x16, which has a library")])
def test_pending_row_that_misses_or_adds_a_name_fails(root, tmp_path, change, message):
    print(f"liberty: the pending row with '{change[0]}' made '{change[1]}' must fail")
    views = _views_without(root, tmp_path, ("ss_m40_1v62", "ff_27_1v98"), ("sram_32x8",))
    pending = tmp_path / "pending"
    pending.write_text(ROW.replace(change[0], change[1], 1))
    assert any(message in problem for problem in liberty.pending_problems(pending, views))


def test_pending_row_missing_or_unreadable_fails(root, tmp_path):
    print("liberty: no pending row, a row without reason or no pending file must fail")
    views = _views_without(root, tmp_path, ("ss_m40_1v62",))
    pending = tmp_path / "pending"
    pending.write_text("eisberg:check:views  the comparison is not written yet\n")
    assert liberty.pending_problems(pending, views) == [f"{pending}: no row eisberg:view:liberty"]
    pending.write_text("eisberg:view:liberty\n")
    assert liberty.pending_problems(pending, views)
    with pytest.raises(MeasureError, match="cannot read"):
        liberty.pending_problems(tmp_path / "none", views)
