"""The string's linearity model on hand-made ladders, its gradient cancellation and its extracted total."""
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import project_copy
from eisberg.benches import dac_linearity
from eisberg.benches.cell_leakage import subcircuit_ports
from eisberg.primitives.resistors import placement
from eisberg.spice import ngspice
from eisberg.spice.readers import MeasureError

CONFIG = """include = "signoff/tiles.limits.toml"
[library]
cells = ["res_string_5b"]
layout = "build/mag/{cell}.mag"
mag_path = ["build/mag"]
schematic = "build/spice/{cell}.spice"
"""


def test_ladder_with_one_short_step():
    """By hand: units of 1.0, 0.6 and 1.4 ohm make 3 LSB of 1 ohm. The taps lie at 0, 1, 1.6 and
    3 ohm, so the INL is 0, 0, -0.4 and 0 LSB, and the DNL 0, -0.4 and +0.4 LSB."""
    fractions, inl, dnl = dac_linearity.linearity([1.0, 0.6, 1.4])
    print(f"fractions {fractions}, INL {inl}, DNL {dnl}")
    assert fractions == pytest.approx([0, 1 / 3, 1.6 / 3, 1])
    assert inl == pytest.approx([0, 0, -0.4, 0], abs=1e-12)
    assert dnl == pytest.approx([0, -0.4, 0.4], abs=1e-12)


def test_largest_error_first_or_last_gives_the_same_figures():
    first = dac_linearity.linearity([0.6, 1.0, 1.4])
    last = dac_linearity.linearity([1.4, 1.0, 0.6])
    print(f"first: INL {first[1]}, DNL {first[2]}; last: INL {last[1]}, DNL {last[2]}")
    assert dac_linearity.worst(first[1]) == pytest.approx(dac_linearity.worst(last[1])) == pytest.approx(0.4)
    assert dac_linearity.worst(first[2]) == pytest.approx(dac_linearity.worst(last[2])) == pytest.approx(0.4)


@pytest.mark.parametrize("units,meets", [([1.49, 0.51, 1.0], True), ([1.51, 0.49, 1.0], False)])
def test_dnl_against_the_half_lsb(units, meets):
    dnl = dac_linearity.worst(dac_linearity.linearity(units)[2])
    print(f"units {units}: DNL {dnl:.3f} LSB")
    assert (dnl <= dac_linearity.LIMIT_LSB) == meets


@pytest.mark.parametrize("text,message", [
    ("0 1000\n2 1000\n", "units 1 missing"),
    ("0 1000\n1 1.0e3x\n", "is not a number"),
    ("0 1000\n1 -5\n", "resistance of -5 ohm"),
    ("0 0\n1 0\n", "add up to 0 ohm"),
    ("", "no unit in the table"),
    ("# only a comment\n", "no unit in the table"),
])
def test_bad_tables_fail(tmp_path, text, message):
    path = tmp_path / "units.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        dac_linearity.linearity(dac_linearity.read_table(path))


def test_zero_ohm_unit_is_measured_as_minus_one_lsb():
    # A unit shorted by a bridge reads 0 ohm, a measured value that the DNL shows
    _, _, dnl = dac_linearity.linearity([1.0, 0.0, 1.0, 1.0])
    print(f"units 1, 0, 1, 1 ohm: DNL {dnl}")
    assert dnl[1] == pytest.approx(-1.0)


def test_missing_table_and_unit_count_fail(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        dac_linearity.read_table(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="2 unit resistances, the string has 3"):
        dac_linearity.linearity([1.0, 1.0], units=3)


def _string_inl(positions, gradient):
    """INL of a string whose units hold two segments at positions (row, column), under a linear gradient."""
    resistances = [sum(1 + gradient[0] * column + gradient[1] * row for row, column in unit) for unit in positions]
    return dac_linearity.worst(dac_linearity.linearity(resistances)[1])


@pytest.mark.parametrize("gradient", [(1e-3, 0), (0, 1e-2), (1e-3, 1e-2)])
def test_interleaving_cancels_a_linear_gradient(gradient):
    units = 31
    interleaved = [(a, b) for a, b in placement(units).values()]

    # Place the same segments in reading order, row 0 left to right and then row 1, two to a unit
    in_order = [tuple((position // units, position % units + 1) for position in (2 * k, 2 * k + 1))
                for k in range(units)]
    inl_interleaved = _string_inl(interleaved, gradient)
    inl_in_order = _string_inl(in_order, gradient)
    print(f"gradient {gradient}: INL {inl_interleaved:.2e} LSB interleaved, {inl_in_order:.2e} LSB in order")
    assert inl_interleaved < 0.1 * inl_in_order


def test_extracted_total_against_a_hand_calculation(root, tmp_path):
    """By hand, from the kit's model card at tt and 27 C: the body's 325 ohm a square over an
    effective length of 9.247 um and an effective width of 0.35 - 0.001 - 0.0672 x 0.34 = 0.32615
    um gives 9213.9 ohm, and the head 345.83 / (0.32615 + 0.1558) = 717.6 ohm. The 62 segments add
    up to 615.8 kOhm. The sheet resistance over the drawn 9 um by 0.35 um alone would give 518 kOhm."""
    folder = project_copy(root, tmp_path)
    (folder / "signoff" / "tiles.limits.toml").write_text((root / "signoff" / "tiles.limits.toml").read_text())
    print(f"building and extracting res_string_5b in {folder}")
    subprocess.run([sys.executable, "-m", "eisberg.compile.strings", "--out", "build", "--mag"], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL)
    (folder / "signoff" / "string.toml").write_text(CONFIG)
    subprocess.run(["signoff", "extract", "signoff/string.toml", "res_string_5b"], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL)
    netlist = folder / "build" / "extracted" / "res_string_5b.spice"
    header = tmp_path / "header.spice"
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/combined/sky130.lib.spice")
    header.write_text(f".lib {models} tt\n.temp 27\n")
    ports = subcircuit_ports(netlist, "res_string_5b")
    output = ngspice.run(tmp_path / "run", dac_linearity.DECK,
                         dac_linearity.deck(header, netlist, "res_string_5b", ports), dac_linearity.OUTPUT)
    resistances = dac_linearity.read_output(output, [port for port in ports if port != "VSUB"])
    total = sum(resistances) / 1000
    by_hand = 62 * (325 * 9.247 / 0.32615 + 345.83 / (0.32615 + 0.1558)) / 1000
    print(f"extracted {total:.2f} kOhm, by hand {by_hand:.2f} kOhm, {total / by_hand - 1:+.2%}")
    assert total == pytest.approx(by_hand, rel=0.10)
    assert np.allclose(resistances, resistances[0], rtol=1e-3)
