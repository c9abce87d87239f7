"""The bias DAC: its compiler at each resolution, its level shifter's transient, its readers and its
selection of every tap on the extracted dac_5b."""
import os
import subprocess
import sys

import pytest

from conftest import project_copy
from eisberg import netlist
from eisberg.benches import dac_points, shifter
from eisberg.benches.wells import supply_wells
from eisberg.checks.blocks import flat_layout
from eisberg.compile import dac
from eisberg.primitives.hv import NFET_HV, PFET_HV
from eisberg.reports import picture
from eisberg.spice.readers import MeasureError
from eisberg.tech import NFET, PFET

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
CONFIG = """include = "signoff/sram.limits.toml"
[library]
cells = ["dac_5b"]
layout = "build/mag/{cell}.mag"
mag_path = ["build/mag"]
schematic = "build/spice/{cell}.spice"
"""


def placed_devices(cell):
    """{model: count} of every device under cell, each instance counted."""
    found = {}
    for device in cell.devices + cell.resistors:
        found[device.model] = found.get(device.model, 0) + 1
    for instance in cell.instances:
        for model, count in placed_devices(instance.cell).items():
            found[model] = found.get(model, 0) + count
    return found


@pytest.mark.parametrize("bits", [4, 5, 6])
def test_compiles_each_resolution(tmp_path, bits):
    # Count the tree's switches, two enables, two latch nfets, two pair pfets and an inverter a bit,
    # two decoding gates of one device an input each, and the string's segments with four dummies
    assert dac.main(["--out", str(tmp_path), "--bits", str(bits)]) == 0
    top = dac.dac(bits)
    found = placed_devices(top)
    print(f"dac_{bits}b: {found}")
    switches = 2 ** (bits + 1) - 2
    segments = 2 * (2 ** bits - 1) + 4
    assert found == {NFET_HV: switches + 2 + 2 * bits + 2 * bits, PFET_HV: 2 * bits + 2 * bits, NFET: bits, PFET: bits,
                     "sky130_fd_pr__res_high_po_0p35": segments}
    assert top.ports == [f"B{bit}" for bit in range(bits)] + ["OUT", "VDD", "VSS", "VNEG"]
    assert (tmp_path / "gds" / f"dac_{bits}b.gds").is_file() and (tmp_path / "spice" / f"dac_{bits}b.spice").is_file()


@pytest.mark.parametrize("arguments,says", [
    (["--bits", "3"], "bits: 3 is outside 4 to 6"),
    (["--bits", "7"], "bits: 7 is outside 4 to 6"),
    (["--length", "0.495"], "segment length: 0.495 um is under the kit's least 0.5 um"),
    (["--length", "9.0004"], "segment length: 9.0004 um is off the 0.001 um grid"),
    (["--length", "9.001"], "segment length: 9.001 um is off the 0.005 um grid"),
])
def test_refuses_inputs_outside_their_range(tmp_path, capsys, arguments, says):
    print(f"dac {' '.join(arguments)} must be refused")
    assert dac.main(["--out", str(tmp_path / "out")] + arguments) == 2
    assert says in capsys.readouterr().err
    assert not (tmp_path / "out").exists()


def shifter_cells(folder, pair_size=dac.PAIR, latch_size=dac.LATCH):
    """One shifter's inverter, pfet pair and latch as netlister files, and their subcircuit names."""
    geo = dac.Geometry(5, dac.DEFAULT_LENGTH)
    cells = {"inverter": dac.inverter("shifter_inverter", geo), "pair": dac.pair("shifter_pair", geo, pair_size),
             "latch": dac.latch("shifter_latch", geo, latch_size)}
    paths = [netlist.write(cell, folder / "cells")[-1] for cell in cells.values()]
    return paths, {kind: cell.name for kind, cell in cells.items()}


def run_shifter(folder, corner, temperature, vdd, **sizes):
    paths, names = shifter_cells(folder, **sizes)
    header = folder / "header.spice"
    header.write_text(f".lib {MODELS} {corner}\n.temp {temperature}\n")
    return shifter.measure(header, paths, names, vdd, dac_points.VNEG, folder)


@pytest.mark.parametrize("corner,temperature,vdd", [("ss", -40, 1.62), ("fs", -40, 1.62)])
def test_shifter_flips_both_ways(tmp_path, corner, temperature, vdd):
    found = run_shifter(tmp_path, corner, temperature, vdd)
    print(f"shifter at {corner}, {temperature} C, {vdd} V, VNEG -0.6 V: flips in {found} steps of "
          f"{shifter.STEP_NS} ns, limit {shifter.LIMIT_STEPS}")
    assert shifter.stuck(found) == []


def test_shifter_with_equal_sizes_is_stuck(tmp_path):
    # Give the pair and the latch both 0.42/1 um, which the Design review table's V2 finds stuck
    found = run_shifter(tmp_path, "ss", -40, 1.62, pair_size=(420, 1000), latch_size=(420, 1000))
    print(f"equal-size shifter at ss, -40 C, 1.62 V: {found}")
    assert shifter.stuck(found) == ["rise", "fall"]


def rows(s_values, sn_values):
    return [(index * 1e-9, s, sn) for index, (s, sn) in enumerate(zip(s_values, sn_values))]


@pytest.mark.parametrize("last,expected", [(1.62 - 0.221, 2), (1.62 - 0.223, None)])
def test_flip_step_just_within_and_past_ten_percent(last, expected):
    # The swing is 2.22 V, so within 10% of VDD is 1.398 V or more, and SN must lie at -0.378 V or less
    found = shifter.flip_step(rows([-0.6, 0.5, last], [1.62, 0.0, -0.5]), 1.62, -0.6, True)
    print(f"S ends at {last:.3f} V: flips at step {found}")
    assert found == expected


@pytest.mark.parametrize("found,stuck", [({"rise": 12, "fall": 3}, []), ({"rise": 51, "fall": 3}, ["rise"]),
                                         ({"rise": 3, "fall": None}, ["fall"]), ({"fall": 3, "rise": 50}, [])])
def test_stuck_directions(found, stuck):
    print(f"{found}: stuck {stuck}")
    assert shifter.stuck(found) == stuck


def test_stuck_needs_both_directions():
    with pytest.raises(MeasureError, match="needs rise and fall"):
        shifter.stuck({"rise": 3})


def points_output(tmp_path, codes, drop=None, text_for=None):
    """An output like the deck's for a 4-bit DAC: OUT at the named tap, taps 10 mV apart."""
    taps = dac_points.tap_names(4)
    lines = []
    for code in codes:
        lines.append(f"dac code {code}")
        lines.append(f"dac out OUT {-0.01 * code:.6E}")
        for index, tap in enumerate(taps):
            lines.append(f"dac tap {tap} {-0.01 * index:.6E}")
        for name, value in (("VDD", -2e-10), ("VNEG", 4e-10), ("VSS", -6e-10), ("PWELL", 9e-10), ("NWELL", 2e-10)):
            if name != drop:
                lines.append(f"dac current {name} {(text_for or {}).get(name, f'{value:.6E}')}")
    path = tmp_path / dac_points.OUTPUT
    path.write_text("\n".join(lines) + "\n")
    return path


def test_points_reader_and_figures_by_hand(tmp_path):
    points = dac_points.read_output(points_output(tmp_path, [0, 15]), [0, 15], 4)
    errors = dac_points.selection_errors(points, 4)
    currents = dac_points.currents(points[15])
    print(f"errors {errors}, currents {currents}")
    assert errors == {0: pytest.approx(0), 15: pytest.approx(0)}
    assert currents == {"devices": pytest.approx(0.6e-9), "pwell": pytest.approx(9e-10), "nwell": pytest.approx(2e-10)}


def test_points_reader_fails_on_a_gap(tmp_path):
    with pytest.raises(MeasureError, match="no figures at code 15"):
        dac_points.read_output(points_output(tmp_path, [0]), [0, 15], 4)
    with pytest.raises(MeasureError, match="no current line at code 0 for PWELL"):
        dac_points.read_output(points_output(tmp_path, [0], drop="PWELL"), [0], 4)
    with pytest.raises(MeasureError, match="is not a number"):
        dac_points.read_output(points_output(tmp_path, [0], text_for={"VDD": "2e-10A"}), [0], 4)
    with pytest.raises(MeasureError, match="no such file"):
        dac_points.read_output(tmp_path / "absent.out", [0], 4)


@pytest.fixture(scope="module")
def extracted(root, tmp_path_factory):
    """dac_5b built and extracted by signoff in a copy of the project."""
    folder = project_copy(root, tmp_path_factory.mktemp("dac"))
    print(f"building and extracting dac_5b in {folder}")
    subprocess.run([sys.executable, "-m", "eisberg.compile.dac", "--out", "build", "--mag"], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL)
    (folder / "signoff" / "dac.toml").write_text(CONFIG)
    subprocess.run(["signoff", "extract", "signoff/dac.toml", "dac_5b"], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL)
    return folder


def run_points(folder, netlist_path, corner, temperature, vdd, run, codes=None):
    header = folder / f"header_{run}.spice"
    header.write_text(f".lib {MODELS} {corner}\n.temp {temperature}\n")
    return dac_points.measure(header, folder / netlist_path, "dac_5b", folder / "build/gds", vdd, folder / run, codes)


@pytest.mark.parametrize("corner,temperature,vdd", [("ff", 125, 1.98), ("ss", -40, 1.62)])
def test_every_code_selects_its_tap(extracted, corner, temperature, vdd):
    points = run_points(extracted, "build/extracted/dac_5b.spice", corner, temperature, vdd, f"{corner}{temperature}")
    errors = dac_points.selection_errors(points, 5)
    worst = max(errors, key=lambda code: abs(errors[code]))
    print(f"extracted dac_5b at {corner}, {temperature} C, {vdd} V: OUT at code 0 {points[0]['out'] * 1e3:.3f} mV, "
          f"code 31 {points[31]['out'] * 1e3:.3f} mV; worst error {errors[worst] * 1e3:.4f} mV at code {worst}")
    assert all(abs(error) < 1e-3 for error in errors.values())
    assert points[31]["out"] == pytest.approx(dac_points.VNEG, abs=1e-3)
    assert points[0]["out"] == pytest.approx(0, abs=1e-3)


def test_end_code_currents_against_the_schematic_and_a_hand_calculation(extracted):
    """The p-well to dnwell junction by hand from the Leakage study's 0.63 pA per um2 and 0.73 pA
    per um at ff and 125 C, and the devices' current on the netlister's schematic, which holds the
    same devices. The netlister gives both devices of a tree strip the whole middle row, where the
    extraction shares it, so at code 0, with most of the tree's nodes at 0 V over the p-well at
    -0.6 V, the schematic reads up to a fifth more. 20% still catches a factor of 2."""
    found = {}
    for style, path, vdd in (("extracted", "build/extracted/dac_5b.spice", 1.62),
                             ("extracted", "build/extracted/dac_5b.spice", 1.98),
                             ("schematic", "build/spice/dac_5b.spice", 1.98)):
        points = run_points(extracted, path, "ff", 125, vdd, f"ends_{style}_{vdd}", codes=(0, 31))
        found[(style, vdd)] = {code: dac_points.currents(point) for code, point in points.items()}
        for code, parts in found[(style, vdd)].items():
            print(f"{style} dac_5b at ff, 125 C, {vdd} V, code {code}: devices {parts['devices'] * 1e9:.3f} nA, "
                  f"p-well {parts['pwell'] * 1e9:.3f} nA, n-wells at VDD {parts['nwell'] * 1e9:.3f} nA")
    pwell, _ = supply_wells(flat_layout(extracted / "build/gds", "dac_5b"), "dac_5b")
    by_hand = (pwell.area * 0.63 + pwell.edge * 0.73) * 1e-12
    print(f"p-well {pwell.area:.1f} um2 and {pwell.edge:.1f} um: {by_hand * 1e9:.3f} nA by hand")
    assert found[("extracted", 1.98)][31]["pwell"] == pytest.approx(by_hand, rel=0.1)
    for code in (0, 31):
        assert found[("extracted", 1.98)][code]["devices"] == pytest.approx(found[("schematic", 1.98)][code]["devices"],
                                                                           rel=0.2)


def test_picture_of_a_missing_block_fails(tmp_path, capsys):
    assert picture.main([str(tmp_path), "dac_5b", "--out", str(tmp_path / "dac_5b.png")]) == 1
    assert "no such file" in capsys.readouterr().err
    assert not (tmp_path / "dac_5b.png").exists()


def test_dnwell_fault_is_caught_on_the_dac(root, tmp_path):
    folder = project_copy(root, tmp_path, "tests/faults/dnwell_removed.patch")
    subprocess.run([sys.executable, "-m", "eisberg.compile.dac", "--out", "build"], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL)
    done = subprocess.run([sys.executable, "-m", "eisberg.checks.dnwell", "build/gds", "--thick-only", "dac_5b"],
                          cwd=folder, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "FAIL dac_5b: the block has no dnwell" in done.stdout
