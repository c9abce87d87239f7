"""Analog tiles: their inputs, their centroids under a gradient, the ring check and the benches' readers."""
import math
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

from conftest import project_copy
from eisberg import gds, netlist
from eisberg.benches import tile_benches
from eisberg.checks import rings
from eisberg.checks.blocks import flat_layout
from eisberg.model import Cell
from eisberg.primitives import analog, decap, pnp, resistors
from eisberg.reports import ring_table
from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError
from eisberg.tech import LAYERS

BOLTZMANN_OVER_Q = 8.617333e-5


@pytest.mark.parametrize("call,message", [
    (lambda: analog.guard_ring_tile("p", 0.995, 5), "inner width: 0.995 um is outside 1 to 100 um"),
    (lambda: analog.guard_ring_tile("n", 5, 5.002), "inner height: 5.002 um is off the 5 nm grid"),
    (lambda: analog.pair_nfet(0.41, 1, 4), "finger width: 0.41 um is under the kit's least 0.42 um"),
    (lambda: analog.pair_nfet(0.995, 1, 4), "finger width: 0.995 um is outside 1 to 20 um"),
    (lambda: analog.pair_nfet(2, 0.145, 4), "finger length: 0.145 um is outside 0.15 to 20 um"),
    (lambda: analog.pair_nfet(2, 1, 6), "fingers per device: 6 is outside 4 to 16 in steps of 4"),
    (lambda: analog.pair_nfet(2, 1, 20), "fingers per device: 20 is outside 4 to 16 in steps of 4"),
    (lambda: analog.mirror_nfet(2, 2, 0), "ratio: 0 is outside 1 to 4"),
    (lambda: analog.mirror_nfet(2, 2, 5), "ratio: 5 is outside 1 to 4"),
    (lambda: analog.mirror_nfet(2.0025, 2, 2), "finger width: 2.0025 um is off the 5 nm grid")])
def test_inputs_out_of_range_are_refused(call, message):
    with pytest.raises(analog.InputError, match=message):
        call()
    print(f"refused: {message}")


@pytest.mark.parametrize("tile,option,message", [("mirror_nfet", ["--ratio", "5"], "ratio: 5 is outside 1 to 4"),
                                                ("decap_mim", ["--columns", "17"], "units in x: 17 is outside 1 to 16"),
                                                ("diode_pnp", ["--count", "9"], "devices: 9 is outside 1 to 8")])
def test_command_refuses_and_writes_nothing(tmp_path, tile, option, message):
    done = subprocess.run([sys.executable, "-m", "eisberg.compile.tiles", "--out", str(tmp_path), tile] + option,
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 2 and message in done.stderr
    assert not list(tmp_path.iterdir())


@pytest.mark.parametrize("ratio", [1, 2, 3, 4])
def test_mirror_units_are_symmetric(ratio):
    units = analog.mirror_units(ratio)
    drains = [drain for _, drain in units]
    print(f"1:{ratio}: {' '.join('R' if drain == 'IN' else 'O' for drain in drains)}")
    assert drains == drains[::-1]
    assert drains.count("IN") == 2 and drains.count("OUT") == 2 * ratio


def finger_offsets(cell, gradient=1e-3):
    """Each device's mean gate position times a linear gradient along the strip, for the non-dummy
    gates: the strip adds one device a gate row, from the bottom up."""
    finger = max(box.x1 - box.x0 for box in cell.shapes if box.layer == "diff")
    gates = sorted((box for box in cell.shapes if box.layer == "poly" and box.x1 - box.x0 == finger + 260),
                   key=lambda box: box.y0)
    assert len(gates) == len(cell.devices)
    shifts = {}
    for device, box in zip(cell.devices, gates):
        if device.gate != "B":
            shifts.setdefault(device.drain if device.drain != "S" else device.source, []).append(
                gradient * (box.y0 + box.y1) / 2)
    return {net: float(np.mean(values)) for net, values in shifts.items()}


def test_common_centroid_cancels_a_gradient():
    # A gradient of 1 uV a nm along the strip moves each device by its mean gate position
    centroid = finger_offsets(analog.pair_nfet())
    side = Cell("side_by_side", 0, 0, ports=["D1", "D2", "G1", "G2", "S", "B"])
    analog.units_strip(side, [("G1", "D1"), ("G1", "D1"), ("G2", "D2"), ("G2", "D2")], 2000, 1000,
                       left=("G1",), right=("G2",))
    apart = finger_offsets(side)
    print(f"gradient: ABBA offset {centroid['D1'] - centroid['D2']:.3f} mV, side by side {apart['D1'] - apart['D2']:.3f} mV")
    assert abs(centroid["D1"] - centroid["D2"]) < 1e-9
    assert abs(apart["D1"] - apart["D2"]) > 1.0


def test_tiles_draw_their_devices():
    pair, mirror = analog.pair_nfet(), analog.mirror_nfet(ratio=3)
    print(f"devices: pair {len(pair.devices)}, mirror 1:3 {len(mirror.devices)}")
    assert len(pair.devices) == 2 * 4 + 2
    assert sum(device.drain == "OUT" or device.source == "OUT" for device in mirror.devices) == 2 * 2 * 3
    assert {device.gate for device in mirror.devices} == {"IN", "B"}


def test_ring_check_passes_closed_rings(tmp_path, capsys):
    for cell in (analog.guard_ring_tile("p", 5, 5), analog.guard_ring_tile("n", 2, 8), analog.pair_nfet(),
                 analog.mirror_pfet()):
        gds.write(cell, tmp_path)
    assert rings.check(tmp_path, ["guard_ring_p", "guard_ring_n_2000x8000", "pair_nfet", "mirror_pfet"]) == 0
    print(capsys.readouterr().out)


def test_pfet_mirror_lies_in_one_well_inside_its_n_ring():
    cell = analog.mirror_pfet(ratio=3)
    wells = [box for box in cell.shapes if box.layer == "nwell"]
    outer = max(wells, key=lambda box: box.area)
    print(f"mirror_pfet 1:3: {len(cell.devices)} devices, n-well {outer.x1 - outer.x0} x {outer.y1 - outer.y0} nm "
          f"over a tile of {cell.width} x {cell.height} nm")
    assert {device.model for device in cell.devices} == {"sky130_fd_pr__pfet_01v8"}
    assert {device.body for device in cell.devices} == {"B"}
    assert outer.x0 < 0 and outer.y0 < 0 and outer.x1 > cell.width and outer.y1 > cell.height
    strip = next(box for box in cell.shapes if box.layer == "diff")
    assert any(box.layer == "psdm" and box.x0 < strip.x0 and box.x1 > strip.x1 and box.y0 < strip.y0
               and box.y1 > strip.y1 for box in cell.shapes)


def test_string_ring_comes_from_the_one_ring_generator():
    string = resistors.res_string(5)
    ring_cell = next(instance.cell for instance in string.instances if instance.name == "ring")
    drawn = Cell("ring", 0, 0)
    analog.ring(drawn, *resistors._Drawing(31, resistors.DEFAULT_LENGTH).ring, "p", "VSUB")
    print(f"{ring_cell.name}: {len(ring_cell.shapes)} shapes, as the generator draws them")
    assert ring_cell.shapes == drawn.shapes and ring_cell.labels == drawn.labels


def test_ring_resistance_by_hand():
    # A 0.41 um ring around 5 um: a centre line of 4 x 5.41 um, two halves of 26.4 squares in parallel
    layout_path = analog.guard_ring_tile("p", 5, 5)
    hand = rings.LI_SHEET * (4 * 5.41 / 2 / 0.41) / 2
    layout = db.Layout()
    top = layout.create_cell("ring")
    layer = layout.layer(65, 44)
    for box in layout_path.shapes:
        if box.layer == "tap":
            top.shapes(layer).insert(db.Box(box.x0, box.y0, box.x1, box.y1))
    loop = rings.loops(db.Region(top.begin_shapes_rec(layer)).merged())[0]
    print(f"ring: {rings.resistance(loop):.1f} ohm against {hand:.1f} ohm by hand")
    assert rings.resistance(loop) == pytest.approx(hand, rel=1e-3)


def test_n_ring_without_its_well_fails(tmp_path, capsys):
    cell = analog.guard_ring_tile("n", 5, 5)
    cell.shapes = [box for box in cell.shapes if not (box.layer == "nwell" and box.x1 - box.x0 < 2000)]
    gds.write(cell, tmp_path)
    assert rings.check(tmp_path, ["guard_ring_n"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "the n-well of guard_ring_n does not close around its n+ ring" in out


def test_missing_cell_fails(tmp_path, capsys):
    assert rings.check(tmp_path, ["guard_ring_p"]) == 1
    assert "guard_ring_p.gds: no such file" in capsys.readouterr().out


def test_ring_opened_fault_is_caught(root, tmp_path):
    folder = project_copy(root, tmp_path, "tests/faults/ring_opened.patch")
    tiles = ("pair_nfet", "mirror_nfet", "mirror_pfet", "diode_pnp")
    for tile in tiles:
        subprocess.run([sys.executable, "-m", "eisberg.compile.tiles", "--out", "build", tile], cwd=folder, check=True,
                       stdin=subprocess.DEVNULL)
    subprocess.run([sys.executable, "-m", "eisberg.compile.strings", "--out", "build", "--bits", "5"], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL)
    done = subprocess.run([sys.executable, "-m", "eisberg.checks.rings", "build/gds", "res_string_5b", *tiles],
                          cwd=folder, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert done.stdout.count("so its ring is open") == 5


def test_mirror_figures_by_hand():
    # 20 uA at 0.5 V rising by 1 uA a volt: 1 MOhm, and 20.7 uA at 1.2 V errs 3.5% against 2 x 10 uA
    volts = np.linspace(0.5, 1.2, 71)
    currents = -(20e-6 + (volts - 0.5) * 1e-6)
    error, resistance = tile_benches.mirror_figures(volts, currents, 2)
    print(f"mirror: {error:.3f}% and {resistance:.1f} kOhm")
    assert error == pytest.approx(3.5) and resistance == pytest.approx(1000)


@pytest.mark.parametrize("first,second,worst", [(19.0, 21.5, 7.5), (18.5, 21.0, 7.5)])
def test_mirror_takes_the_larger_error_in_both_orders(first, second, worst):
    # The larger error lies at the top of the sweep in one case and at the bottom in the other
    error, _ = tile_benches.mirror_figures([0.5, 0.85, 1.2], [first * 1e-6, 20e-6, second * 1e-6], 2)
    assert error == pytest.approx(worst)


def test_mirror_figures_refuse_a_falling_or_short_sweep():
    with pytest.raises(MeasureError, match="falls"):
        tile_benches.mirror_figures([0.5, 0.85, 1.2], [21e-6, 20e-6, 19e-6], 2)
    with pytest.raises(MeasureError, match="three rising points"):
        tile_benches.mirror_figures([0.5, 1.2], [20e-6, 21e-6], 2)


@pytest.mark.parametrize("text,message", [("tile vgs1 0.6\n", "no vgs2"), ("tile vgs1 0.6\ntile vgs2 0.6x\n",
                                                                             "is not a number"),
                                          ("tile vgs1 0.6\ntile vgs1 0.6\n", "printed twice")])
def test_bench_output_with_a_gap_fails(tmp_path, text, message):
    path = tmp_path / "pair.out"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        tile_benches.read_figures(path, ("vgs1", "vgs2"))


def test_output_devices_read_either_diffusion(tmp_path):
    path = tmp_path / "mirror.spice"
    path.write_text(".subckt mirror_nfet IN OUT S B\nX0 IN IN S B n w=2 l=1\nX1 S IN OUT B n w=2 l=1\n"
                    "X2 OUT IN S B n w=2 l=1\n.ends\n")
    assert tile_benches.output_devices(path, "mirror_nfet") == ["x1", "x2"]
    path.write_text(".subckt mirror_nfet IN OUT S B\nX0 IN IN S B n w=2 l=1\n.ends\n")
    with pytest.raises(MeasureError, match="no device on OUT"):
        tile_benches.output_devices(path, "mirror_nfet")


@pytest.mark.parametrize("cell,ratio", [("mirror_nfet", 2), ("mirror_nfet_w2000_l1000_4", 4), ("mirror_pfet", 2),
                                        ("mirror_pfet_w2000_l2000_3", 3)])
def test_ratio_from_the_name(cell, ratio):
    assert tile_benches.ratio_of(cell) == ratio


def test_ratio_of_another_tile_fails():
    with pytest.raises(MeasureError, match="is not a mirror_nfet or mirror_pfet tile"):
        tile_benches.ratio_of("pair_nfet")


def test_pfet_mirror_deck_sweeps_below_its_supply():
    text = tile_benches.mirror_deck("header.spice", "mirror.spice", "mirror_pfet", ["IN", "OUT", "S", "B"], ["x1"],
                                    1.8)
    print(text)
    assert "Xdut in out vdd vdd mirror_pfet" in text and "Iref in 0 1e-05" in text
    assert "dc vout 0.6 1.3 0.01" in text and "alter vout dc = 0.95" in text
    assert "@m.xdut.x1.msky130_fd_pr__pfet_01v8[gds]" in text


@pytest.mark.parametrize("call,message", [
    (lambda: decap.decap_mim(1.995, 10, 2, 2), "unit width: 1.995 um is outside 2 to 30 um"),
    (lambda: decap.decap_mim(10, 30.005, 2, 2), "unit length: 30.005 um is outside 2 to 30 um"),
    (lambda: decap.decap_mim(10.0025, 10, 2, 2), "unit width: 10.0025 um is off the 5 nm grid"),
    (lambda: decap.decap_mim(10, 10, 0, 2), "units in x: 0 is outside 1 to 16"),
    (lambda: decap.decap_mim(10, 10, 2, 17), "units in y: 17 is outside 1 to 16"),
    (lambda: pnp.diode_pnp(3.39, 1), "emitter: 3.39 um is not one of the kit's drawn sizes, 0.68 or 3.4 um"),
    (lambda: pnp.diode_pnp(0.7, 1), "emitter: 0.7 um is not one of the kit's drawn sizes"),
    (lambda: pnp.diode_pnp(3.4, 0), "devices: 0 is outside 1 to 8"),
    (lambda: pnp.diode_pnp(0.68, 9), "devices: 9 is outside 1 to 8")])
def test_decap_and_diode_inputs_out_of_range_are_refused(call, message):
    with pytest.raises(analog.InputError, match=message):
        call()
    print(f"refused: {message}")


@pytest.mark.parametrize("side", [2000, 3000, 10000, 30000])
def test_decap_gap_is_the_least_under_the_density_bound(side):
    gap = decap.least_gap(side, side)
    here, closer = decap.Unit(side, side, gap), decap.Unit(side, side, gap - decap.GAP_STEP)
    print(f"{side / 1000:g} um units: gap {gap / 1000:g} um, met3 {here.density('met3'):.4f}, "
          f"met4 {here.density('met4'):.4f}, one step closer met3 {closer.density('met3'):.4f}")
    assert gap >= 1200
    assert max(here.density("met3"), here.density("met4")) <= decap.DENSITY_BOUND
    assert gap == 1200 or closer.density("met3") > decap.DENSITY_BOUND


def test_decap_density_from_the_drawn_shapes(tmp_path):
    # Merge each metal over the written tile, as the kit's density deck does
    cell = decap.decap_mim(10, 10, 3, 2)
    gds.write(cell, tmp_path)
    layout = flat_layout(tmp_path, cell.name)
    top = layout.cell(cell.name)
    tile = cell.width * cell.height
    met3, met4 = (db.Region(top.begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged().area() / tile
                  for layer in ("met3", "met4"))
    unit = decap.Unit(10000, 10000, decap.least_gap(10000, 10000))
    print(f"decap 3x2: met3 {met3:.4f}, met4 {met4:.4f}, the generator's own {unit.density('met3'):.4f}")
    assert met3 == pytest.approx(unit.density("met3")) and met4 == pytest.approx(unit.density("met4"))
    assert top.bbox().width() * top.bbox().height() == tile and cell.width == 3 * unit.pitch[0]


def test_decap_and_diode_netlists(tmp_path):
    netlist.write(decap.decap_mim(), tmp_path)
    netlist.write(pnp.diode_pnp(0.68, 3), tmp_path)
    unit = (tmp_path / "decap_mim_unit_w10000_l10000.spice").read_text()
    device = (tmp_path / "pnp_05v5_e680.spice").read_text()
    diode = (tmp_path / "diode_pnp_e680_3.spice").read_text()
    print(unit + device + diode)
    assert "XC0 TOP BOT sky130_fd_pr__cap_mim_m3_1 w=10 l=10" in unit
    assert "XQ0 C B E sky130_fd_pr__pnp_05v5_W0p68L0p68" in device
    assert diode.count("VSS VSS E pnp_05v5_e680") == 3


def test_ring_check_takes_the_ring_around_the_base_rings(tmp_path, capsys):
    gds.write(pnp.diode_pnp(3.4, 2), tmp_path)
    assert rings.check(tmp_path, ["diode_pnp_e3400_2"]) == 0
    print(capsys.readouterr().out)


def test_diode_without_its_guard_ring_fails(tmp_path, capsys):
    # Only the base rings stay, and neither lies around the other
    cell = pnp.diode_pnp(3.4, 2)
    cell.shapes = [box for box in cell.shapes if box.layer != "tap"]
    gds.write(cell, tmp_path)
    assert rings.check(tmp_path, ["diode_pnp_e3400_2"]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "no closed loop of the tap of diode_pnp_e3400_2 lies around all the rest of its tap" in out


def test_decap_figures_by_hand():
    # 1 pF over 100 um2 is 10 fF a um2
    print(tile_benches.decap_figures(1e-12, 2e-13, 100.0))
    assert tile_benches.decap_figures(1e-12, 2e-13, 100.0) == pytest.approx((1.0, 10.0, 0.2))
    assert str(tile_benches.decap_figures(1e-12, -0.0, 100.0)[2]) == "0.0"


@pytest.mark.parametrize("capacitance,leak,area,message", [(-1e-15, 0, 100, "not positive"),
                                                           (1e-12, 0, 0, "area is 0 um2"),
                                                           (1e-12, -1e-15, 100, "back into VDD")])
def test_decap_figures_refuse_what_no_capacitor_gives(capacitance, leak, area, message):
    with pytest.raises(MeasureError, match=message):
        tile_benches.decap_figures(capacitance, leak, area)


def test_pnp_figures_by_hand():
    # 3.8 mV over the two steps of one kelvin is -1.9 mV/K
    found = tile_benches.pnp_figures(0.680, 0.740, 0.6819, 0.6781)
    print(found)
    assert found["vbe_mv"] == pytest.approx((680, 740)) and found["dvbe_mv"] == pytest.approx(60)
    assert found["slope_mv_per_k"] == pytest.approx(-1.9)


@pytest.mark.parametrize("low,high,colder,warmer,message", [(0.74, 0.68, 0.682, 0.678, "no forward diode gives"),
                                                            (0.68, 0.68, 0.682, 0.678, "no forward diode gives"),
                                                            (0.68, 0.74, 0.678, 0.682, "rises with temperature"),
                                                            (0.68, 0.74, 0.68, 0.68, "rises with temperature")])
def test_pnp_figures_refuse_a_swapped_current_or_sense(low, high, colder, warmer, message):
    with pytest.raises(MeasureError, match=message):
        tile_benches.pnp_figures(low, high, colder, warmer)


def test_decap_deck_reads_a_known_capacitor(tmp_path):
    # Second simulation: the bench's deck around an ideal 1 pF with 1 TOhm across reads 1 pF and 1.8 pA
    (tmp_path / "header.spice").write_text(".param vdd=1.8\n")
    (tmp_path / "known.spice").write_text(".subckt known VDD VSS\nC1 VDD VSS 1p\nR1 VDD VSS 1e12\n.ends\n")
    text = tile_benches.decap_deck(tmp_path / "header.spice", tmp_path / "known.spice", "known", ["VDD", "VSS"])
    found = tile_benches.read_figures(ngspice.run(tmp_path, "decap.sp", text, "decap.out"), ("leak", "c"))
    print(found)
    assert found["c"] == pytest.approx(1e-12, rel=1e-3) and found["leak"] == pytest.approx(1.8e-12, rel=1e-3)


def test_pnp_deck_reads_a_known_diode(tmp_path):
    # Second simulation: an ideal junction (n = 1, eg = 1.11, xti = 3) at 27 C gives kT/q ln 10 between the
    # currents and a slope of (V - eg - xti kT/q) / T
    (tmp_path / "header.spice").write_text(".temp 27\n")
    (tmp_path / "known.spice").write_text(".subckt known E VSS\nD1 E VSS ideal\n.model ideal d is=1e-16 n=1 eg=1.11 "
                                          "xti=3\n.ends\n")
    text = tile_benches.pnp_deck(tmp_path / "header.spice", tmp_path / "known.spice", "known", ["E", "VSS"], 27)
    found = tile_benches.read_figures(ngspice.run(tmp_path, "pnp.sp", text, "pnp.out"),
                                      ("vbe_low", "vbe_high", "vbe_colder", "vbe_warmer"))
    figures = tile_benches.pnp_figures(*found.values())
    thermal = BOLTZMANN_OVER_Q * 300.15
    hand = (found["vbe_low"] - 1.11 - 3 * thermal) / 300.15 * 1e3
    print(f"{figures}, by hand {thermal * math.log(10) * 1e3:.3f} mV and {hand:.4f} mV/K")
    assert figures["dvbe_mv"] == pytest.approx(thermal * math.log(10) * 1e3, rel=1e-3)
    assert figures["slope_mv_per_k"] == pytest.approx(hand, rel=1e-3)


def test_ring_table_gives_each_ring(tmp_path):
    for cell in (analog.pair_nfet(), analog.mirror_pfet()):
        gds.write(cell, tmp_path)
    out = tmp_path / "rings.rst"
    assert ring_table.main([str(tmp_path), "pair_nfet", "mirror_pfet", "--run", "a test", "--out", str(out)]) == 0
    text = out.read_text()
    print(text)
    assert text.startswith(".. Generated by python3 -m eisberg.reports.ring_table")
    assert "pair_nfet" in text and "mirror_pfet" in text and "``a test``" in text


@pytest.mark.parametrize("cells", [["pair_nfet", "open_ring"], ["open_ring", "pair_nfet"], ["pair_nfet", "missing"]])
def test_ring_table_with_an_open_or_missing_ring_writes_nothing(tmp_path, cells):
    gds.write(analog.pair_nfet(), tmp_path)
    cell = analog.guard_ring_tile("p", 5, 5)
    cell.name = "open_ring"
    cell.shapes = [box for box in cell.shapes if not (box.layer == "tap" and box.x0 == 0 and box.x1 == 410)]
    gds.write(cell, tmp_path)
    out = tmp_path / "rings.rst"
    assert ring_table.main([str(tmp_path), *cells, "--run", "a test", "--out", str(out)]) == 1
    assert not out.exists()
