"""Analog tiles: their inputs, their centroids under a gradient, the ring check and the benches' readers."""
import subprocess
import sys

import klayout.db as db
import numpy as np
import pytest

from conftest import project_copy
from eisberg import gds
from eisberg.analysis import tile_benches
from eisberg.analysis.sweep import MeasureError
from eisberg.checks import rings
from eisberg.primitives import analog
from eisberg.model import Cell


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


def test_command_refuses_and_writes_nothing(tmp_path):
    done = subprocess.run([sys.executable, "-m", "eisberg.tiles", "--out", str(tmp_path), "mirror_nfet", "--ratio", "5"],
                          capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 2 and "ratio: 5 is outside 1 to 4" in done.stderr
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
    for cell in (analog.guard_ring_tile("p", 5, 5), analog.guard_ring_tile("n", 2, 8), analog.pair_nfet()):
        gds.write(cell, tmp_path)
    assert rings.check(tmp_path, ["guard_ring_p", "guard_ring_n_2000x8000", "pair_nfet"]) == 0
    print(capsys.readouterr().out)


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
    for tile in ("guard_ring_p", "guard_ring_n", "pair_nfet"):
        subprocess.run([sys.executable, "-m", "eisberg.tiles", "--out", "build", tile], cwd=folder, check=True,
                       stdin=subprocess.DEVNULL)
    done = subprocess.run([sys.executable, "-m", "eisberg.checks.rings", "build/gds", "guard_ring_p", "guard_ring_n",
                           "pair_nfet"], cwd=folder, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert done.stdout.count("so its ring is open") == 3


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


@pytest.mark.parametrize("cell,ratio", [("mirror_nfet", 2), ("mirror_nfet_w2000_l1000_4", 4)])
def test_ratio_from_the_name(cell, ratio):
    assert tile_benches.ratio_of(cell) == ratio
