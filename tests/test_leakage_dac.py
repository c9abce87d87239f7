"""The leakage deck with the DAC on VPW: its counted figures and reader on hand-made outputs, and the deck."""
import pytest

from eisberg.benches import leakage_dac
from eisberg.benches.leakage import storage_nodes
from eisberg.spice.readers import MeasureError

VDD = 1.98
NODES = storage_nodes(1, 1)


def currents(**changes):
    """Currents in A by source, with ngspice's signs."""
    values = {"VDD": -100e-9, "BL": -10e-9, "BLB": -10e-9, "VNW": -20e-9, "VPW": 0.0, "VSS": 50e-9, "WL": 0.0,
              "DNWELL": 14e-9, "PWELL": 1.5e-9, "NWELL": 0.2e-9, "DACVDD": -0.2e-9, "VNEG": 0.0,
              "DACPWELL": 0.9e-9, "DACNWELL": 0.2e-9, "TODAC": 0.0}
    values.update(changes)
    return values


def points():
    """The reference, the biased point and three codes, the least at code 31."""
    return {"reference": currents(), "bias": currents(VDD=-40e-9, VPW=20e-9),
            "code0": currents(VNEG=0.3e-9), "code31": currents(VDD=-40e-9, VNEG=20.5e-9, TODAC=20e-9),
            "code16": currents(VNEG=900e-9)}


def output(tmp_path, readings=None, drop=None, text_for=None, gap=None):
    lines = []
    for point, values in (readings or points()).items():
        lines.append(f"leakage point {point}")
        for name, value in values.items():
            if name != drop:
                lines.append(f"leakage current {name} {(text_for or {}).get(name, f'{value:.6E}')}")
        lines.append(f"leakage voltage VPW {-0.6 if point in ('bias', 'code31') else 0.0:.6E}")
        for node in NODES:
            first, second = (probe.removeprefix("xdut.") for probe in node.probes("schematic"))
            low = VDD - (gap if gap is not None else VDD)
            lines += [f"leakage voltage {first} {VDD:g}", f"leakage voltage {second} {low:g}"]
    path = tmp_path / leakage_dac.OUTPUT
    path.write_text("\n".join(lines) + "\n")
    return path


def test_counted_figures_by_hand(tmp_path):
    """By hand: the reference counts VDD, BL, BLB and VNW, 140 nA. Code 31 counts 40 + 10 + 10 + 20
    nA of the array, its p-well diode's 1.5 nA, the DAC's 0.2 nA from VDD, 20.5 nA from VNEG and 1.1
    nA of wells, 103.3 nA. The DAC's devices draw 20.7 nA less the array's 20 nA into VPW."""
    figures = leakage_dac.summary(leakage_dac.read_output(output(tmp_path), NODES, VDD), 256)
    print(figures)
    assert figures["i0_na"] == pytest.approx(140)
    assert figures["best_code"] == 31
    assert figures["best_na"] == pytest.approx(103.3)
    assert figures["ratio"] == pytest.approx(140 / 103.3)
    assert figures["per_bit_pa"] == pytest.approx(103.3e-9 / 256 * 1e12)
    assert figures["dac_devices_na"] == pytest.approx(0.7)
    assert figures["dac_wells_na"] == pytest.approx(1.1)
    assert figures["interior_na"] == pytest.approx(140 + 1.5 + 0.2 + 900 + 1.1)
    assert figures["array_ratio"] == pytest.approx(140 / (40 + 20 + 20 + 20 + 1.5))

    # Split the 103.3 nA: wells 14 + 0.2 + 2 x 1.5 nA, the DAC 0.7 + 1.1 nA, and the cells the rest
    assert figures["wells_na"] == pytest.approx(17.2)
    assert figures["cells_na"] == pytest.approx(103.3 - 17.2 - 0.7 - 1.1)


@pytest.mark.parametrize("code0,code31,best", [(0.3e-9, 20.5e-9, 31), (0.3e-9, 80.0e-9, 0)])
def test_best_code_whichever_is_least(tmp_path, code0, code31, best):
    readings = points()
    readings["code0"] = currents(VDD=-70e-9, VNEG=code0)
    readings["code31"] = currents(VDD=-40e-9, VNEG=code31, TODAC=20e-9)
    figures = leakage_dac.summary(leakage_dac.read_output(output(tmp_path, readings), NODES, VDD), 256)
    print(f"VNEG {code0:g} A at code 0 and {code31:g} A at code 31: best code {figures['best_code']}")
    assert figures["best_code"] == best


def test_dac_share_is_split_only_at_the_end_codes():
    with pytest.raises(MeasureError, match="not at code 16"):
        leakage_dac.dac_share({"current": currents()}, 16)


@pytest.mark.parametrize("kind,message", [("drop", "no current line at reference for VNEG"),
                                          ("garble", "is not a number"), ("metastable", "metastable")])
def test_reader_refuses_a_gap(tmp_path, kind, message):
    path = {"drop": lambda: output(tmp_path, drop="VNEG"),
            "garble": lambda: output(tmp_path, text_for={"TODAC": "2.0e-8A"}),
            "metastable": lambda: output(tmp_path, gap=0.79 * VDD)}[kind]()
    with pytest.raises(MeasureError, match=message):
        leakage_dac.read_output(path, NODES, VDD)


def test_missing_point_fails(tmp_path):
    readings = points()
    del readings["code16"]
    with pytest.raises(MeasureError, match="no figures at the point code16"):
        leakage_dac.read_output(output(tmp_path, readings), NODES, VDD)


def test_deck_holds_both_cells_and_every_point():
    from eisberg.benches.wells import Junction, Wells
    junction = Junction(10.0, 20.0, 1)
    nodes = storage_nodes(16, 16)
    text = leakage_dac.deck(["WL0", "BL0", "BLB0", "VDD", "VSS", "VPW", "VNW"],
                            ["B0", "B1", "B2", "B3", "B4", "OUT", "VDD", "VSS", "VNEG"],
                            Wells(junction, junction, junction), (junction, junction), nodes)
    print(f"deck of {len(text.splitlines())} lines")
    assert "Xdut WL BL BLB VDD VSS VPW VNW sram_16x16" in text
    assert "Xdac b0 b1 b2 b3 b4 dacout dacvdd ref vneg dac_5b" in text
    assert "Vref ref 0 {shift}" in text and "Vvpw vpw_source 0 0" in text and "Vvneg vneg ref -0.6" in text
    assert text.count("\n.nodeset ") == len(nodes) == 324
    assert sorted(line for line in text.splitlines() if line.startswith("echo \"leakage point")) == sorted(
        f"echo \"leakage point {point}\"" for point in leakage_dac.POINTS)
    assert "alter eb0 gain = 1" in text and "alter eb4 gain = 1" in text and "alter eb4 gain = 0" in text


def nodes_of(line):
    """The nodes of one element line of a deck."""
    fields = [field for field in line.split() if "=" not in field]
    if line[0] == "E":
        return fields[1:5]
    if line[0] == "X":
        return fields[1:-1]
    return fields[1:3]


def test_deck_holds_vpw_at_ground_where_its_current_is_read():
    from eisberg.benches.wells import Junction, Wells
    junction = Junction(10.0, 20.0, 1)
    text = leakage_dac.deck(["WL0", "BL0", "BLB0", "VDD", "VSS", "VPW", "VNW"],
                            ["B0", "B1", "B2", "B3", "B4", "OUT", "VDD", "VSS", "VNEG"],
                            Wells(junction, junction, junction), (junction, junction), storage_nodes(2, 2))
    elements, control = text.split(".control")
    print("steps:", [line for line in control.splitlines() if line.startswith(("alter", "reset", "op"))])

    # Check that only the reference and the bench's VPW source return to node 0
    grounded = [line.split()[0] for line in elements.splitlines() if line[:1] in "VEXRD" and "0" in nodes_of(line)]
    assert grounded == ["Vref", "Vvpw"]
    assert "Vref ref 0 {shift}" in elements and "v(xdut.xrow0.xbit0.q)={vdd+shift} v(xdut.xrow0.xbit0.qb)={shift}" in text

    # Check that the codes run with shift at 0 and the bias last, after its shift and a new parse
    points = control.split("echo \"leakage point ")
    assert [point.split("\"")[0] for point in points[1:]] == ["reference", "code0", "code31", "code16", "bias"]
    assert "alterparam" not in "".join(points[:4])
    assert points[4].split("destroy all\n")[1] == "alterparam shift=0.6\nreset\nop\n"
    assert control.count("alter rvpw = 1e+15\nalter rdac = 0.001\n") == 3
