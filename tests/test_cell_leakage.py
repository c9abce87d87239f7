"""The standby leakage reader on hand-made outputs, and one run of the real deck."""
import pytest

from eisberg.benches import cell_leakage
from eisberg.spice.readers import MeasureError

# Print a cell at 1.62 V holding Q high, VPW at 0 V
GOOD = {("current", "VDD"): "-1.00000E-10", ("current", "BL"): "-7.00000E-12", ("current", "BLB"): "-6.00000E-11",
        ("current", "VNW"): "-8.00000E-12", ("current", "VPW"): "2.50000E-11", ("current", "VSS"): "1.50000E-10",
        ("current", "WL"): "0", ("voltage", "Q"): "1.62", ("voltage", "QB"): "1.4E-07",
        ("voltage", "VDD"): "1.62", ("voltage", "VPW"): "0"}

# The deck's output for build/spice/sram_bitcell.spice of commit 15e6eba at ff, 125 C, 1.62 V and
# VPW -0.6 V, from the line that names the circuit on, with blank lines and model warnings left out
REAL = """Circuit: standby leakage of sram_bitcell
Doing analysis at TEMP = 125.000000 and TNOM = 27.000000
Using SPARSE 1.3 as Direct Linear Solver
 Reference value :  0.00000e+00
No. of Data Rows : 1
leakage current VDD -3.49946E-11
leakage current BL -6.97351E-12
leakage current BLB -1.19115E-11
leakage current VNW -7.89296E-12
leakage current VPW 6.22924E-11
leakage current VSS -5.19832E-13
leakage current WL 0
leakage voltage Q 1.62
leakage voltage QB 3.32856E-08
leakage voltage VDD 1.62
leakage voltage VPW -0.6
Note: Simulation executed from .control section
"""


def write_output(tmp_path, **changes):
    """An output file like the deck's, with some figures changed; a figure set to None is left out."""
    figures = dict(GOOD)
    for key, text in changes.items():
        kind, name = key.split("_", 1)
        figures[(kind, name.upper())] = text
    lines = ["Circuit: standby leakage of sram_bitcell"]
    lines += [f"leakage {kind} {name} {text}" for (kind, name), text in figures.items() if text is not None]
    path = tmp_path / cell_leakage.OUTPUT
    path.write_text("\n".join(lines) + "\n")
    return path


def test_good_output(tmp_path):
    print("reader: a good output gives each figure and a counted sum of 175 pA")
    reading = cell_leakage.read_output(write_output(tmp_path))
    assert reading["current"]["BLB"] == pytest.approx(-60e-12)
    assert reading["voltage"]["Q"] == pytest.approx(1.62)
    assert cell_leakage.counted(reading) == pytest.approx((100 + 7 + 60 + 8) * 1e-12)


def test_missing_file_fails(tmp_path):
    print("reader: a missing output file fails")
    with pytest.raises(MeasureError, match="no such file"):
        cell_leakage.read_output(tmp_path / cell_leakage.OUTPUT)


@pytest.mark.parametrize("left_out, says", [("current_BLB", "no current line for BLB"),
                                            ("current_VSS", "no current line for VSS"),
                                            ("voltage_QB", "no voltage line for QB")])
def test_missing_line_fails(tmp_path, left_out, says):
    print(f"reader: an output without its {left_out.replace('_', ' ')} line fails")
    with pytest.raises(MeasureError, match=says):
        cell_leakage.read_output(write_output(tmp_path, **{left_out: None}))


@pytest.mark.parametrize("text, says", [("-1.0x000E-10", "is not a number"), ("1_000", "is not a number"),
                                        ("", "has no number"), ("nan", "not a finite number"),
                                        ("-nan", "not a finite number"), ("inf", "not a finite number")])
def test_bad_number_fails(tmp_path, text, says):
    print(f"reader: a VDD current of '{text}' fails")
    with pytest.raises(MeasureError, match=says):
        cell_leakage.read_output(write_output(tmp_path, current_VDD=text))


def test_line_printed_twice_fails(tmp_path):
    print("reader: a source printed twice fails")
    path = write_output(tmp_path)
    path.write_text(path.read_text() + "leakage current BL -7.00000E-12\n")
    with pytest.raises(MeasureError, match="printed twice"):
        cell_leakage.read_output(path)


@pytest.mark.parametrize("apart, holds", [(0.79, False), (0.81, True)])
def test_metastable_point(tmp_path, apart, holds):
    print(f"reader: Q and QB {apart} VDD apart {'pass' if holds else 'fail'}")
    path = write_output(tmp_path, voltage_Q=f"{0.1 + apart * 1.62:.6f}", voltage_QB="0.1")
    if holds:
        cell_leakage.read_output(path)
    else:
        with pytest.raises(MeasureError, match="metastable"):
            cell_leakage.read_output(path)


@pytest.mark.parametrize("by_bias", [{0.0: 180e-12, -0.6: 120e-12}, {-0.6: 120e-12, 0.0: 180e-12},
                                     {0.0: 120e-12, -0.6: 180e-12}, {-0.6: 180e-12, 0.0: 120e-12}])
def test_least_in_both_orders(by_bias):
    print(f"least: {by_bias} gives the least 120 pA and its bias")
    bias, current = cell_leakage.least(by_bias)
    assert current == 120e-12
    assert by_bias[bias] == 120e-12
    assert cell_leakage.ratio(by_bias) == pytest.approx(by_bias[0.0] / 120e-12)


def test_ratio_needs_zero_bias():
    print("ratio: biases without 0 V fail")
    with pytest.raises(MeasureError, match="VPW 0 V"):
        cell_leakage.ratio({-0.3: 150e-12, -0.6: 120e-12})


def test_vpw_counted_only_under_bias(tmp_path):
    print("counted: VPW's 25 pA counts at -0.6 V and not at 0 V")
    at_ground = cell_leakage.read_output(write_output(tmp_path))
    under_bias = cell_leakage.read_output(write_output(tmp_path, voltage_VPW="-0.6"))
    assert cell_leakage.counted(at_ground) == pytest.approx(175e-12)
    assert cell_leakage.counted(under_bias) == pytest.approx(200e-12)


def test_real_output_summed_by_hand(tmp_path):
    print("counted: a real output at VPW -0.6 V against its sum by hand")
    path = tmp_path / cell_leakage.OUTPUT
    path.write_text(REAL)

    # Add VDD, BL, BLB, VNW and VPW, leaving VSS and WL out
    by_hand = (34.9946 + 6.97351 + 11.9115 + 7.89296 + 62.2924) * 1e-12
    assert cell_leakage.counted(cell_leakage.read_output(path)) == pytest.approx(by_hand, rel=1e-9)


def test_command_line_fails_on_a_bad_output(tmp_path, monkeypatch, capsys):
    print("command line: a garbled output from ngspice exits 1 and writes no table")
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell BL BLB WL VDD VSS VPW VNW\n.ends\n")

    # Write a garbled output in place of ngspice's
    def garbled(folder, deck, text, output):
        folder.mkdir(parents=True, exist_ok=True)
        return write_output(folder, current_BL="7.0e-1Z")
    monkeypatch.setattr(cell_leakage.ngspice, "run", garbled)
    out = tmp_path / "table.rst"
    assert cell_leakage.main(["--run-folder", str(tmp_path / "runs"), f"{netlist}:cell", "--out", str(out),
                              "--run", "test"]) == 1
    assert "is not a number" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("text, says", [(".subckt cell BL BLB WL VDD VSS VPW VNW\n.ends\n", "no such file"),
                                        (".subckt other BL BLB WL VDD VSS VPW VNW\n.ends\n", "no subcircuit cell"),
                                        (".subckt cell BL BLB WL VDD VSS VNW VPW\n.ends\n", "the deck needs")])
def test_command_line_fails_on_a_bad_netlist(tmp_path, capsys, text, says):
    print(f"command line: a netlist that gives '{says}' exits 1")
    netlist = tmp_path / "cell.spice"
    if says != "no such file":
        netlist.write_text(text)
    assert cell_leakage.main(["--run-folder", str(tmp_path / "runs"), f"{netlist}:cell"]) == 1
    assert says in capsys.readouterr().err


def test_document_names_its_run():
    print("document: the generated table names the command and has one row a point")
    reading = {"current": {source: -1e-11 for source in cell_leakage.SOURCES}}
    points = [{"cell": "c.spice:c", "vdd": 1.62, "vpw": vpw, "current": reading["current"], "counted": counted,
               "ratio": 1.5} for vpw, counted in ((0.0, 150e-12), (-0.6, 100e-12))]
    text = cell_leakage.document(points, "python3 -m eisberg.benches.cell_leakage on commit abc1234")
    assert text.startswith(".. Generated by python3 -m eisberg.benches.cell_leakage")
    assert "``python3 -m eisberg.benches.cell_leakage on commit abc1234``" in text

    # Check that VPW's current is in parentheses at 0 V only
    rows = [line.split() for line in text.splitlines() if line.startswith("c.spice:c")]
    assert [row[:3] for row in rows] == [["c.spice:c", "1.62", "0"], ["c.spice:c", "1.62", "-0.6"]]
    assert [row[7] for row in rows] == ["(10.0)", "10.0"]
    assert [row[-2:] for row in rows] == [["150.0", "1.50"], ["100.0", "1.50"]]


def test_real_deck_at_ff_125_1v62(root, tmp_path):
    netlist = root / "build" / "spice" / "sram_bitcell.spice"
    assert netlist.is_file(), f"{netlist} is missing; run make arrays first"
    print(f"real deck: {netlist.name} at ff, 125 C, 1.62 V, VPW 0 V")
    reading = cell_leakage.run_point(netlist, "sram_bitcell", 1.62, 0.0, tmp_path / "run")
    total = cell_leakage.counted(reading)
    print(f"real deck: counted {total * 1e12:.1f} pA, Q {reading['voltage']['Q']:.4f} V, "
          f"QB {reading['voltage']['QB']:.4f} V")
    assert 50e-12 < total < 1e-9
    assert reading["voltage"]["Q"] == pytest.approx(1.62, abs=0.01)
    assert reading["voltage"]["QB"] == pytest.approx(0, abs=0.01)
