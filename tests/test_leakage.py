"""The array's standby leakage bench: its reader and figures on hand-made outputs."""
import pytest

from eisberg.benches import leakage
from eisberg.spice.readers import MeasureError

VDD = 1.62
NODES = leakage.storage_nodes(1, 1)


def currents(vdd=-1e-9, bl=-1e-10, blb=-1e-10, vnw=-2e-9, vpw=1e-10, vss=1e-9, wl=0.0, dnwell=1e-9, pwell=1e-10,
             nwell=1e-11):
    """Currents in A with ngspice's signs, by source and well."""
    return {"VDD": vdd, "BL": bl, "BLB": blb, "VNW": vnw, "VPW": vpw, "VSS": vss, "WL": wl,
            "DNWELL": dnwell, "PWELL": pwell, "NWELL": nwell}


def output(tmp_path, points=None, voltages=None, drop=None, text_for=None):
    """An output file like the deck's: one block a bias, every storage node held at 0 or VDD."""
    points = points or {0.0: currents(), -0.6: currents(vdd=-4e-10)}
    lines = ["Circuit: standby leakage of sram_1x1"]
    for bias, values in points.items():
        lines.append(f"leakage point {bias:g}")
        for name, value in values.items():
            if name != drop:
                lines.append(f"leakage current {name} {(text_for or {}).get(name, f'{value:.6E}')}")
        for node in NODES:
            first, second = (probe.removeprefix("xdut.") for probe in node.probes("extracted"))
            high, low = (voltages or {}).get(first, (VDD, 0.0))
            lines += [f"leakage voltage {first} {high:g}", f"leakage voltage {second} {low:g}"]
    path = tmp_path / leakage.OUTPUT
    path.write_text("\n".join(lines) + "\n")
    return path


def read(path, biases=(0.0, -0.6)):
    return leakage.read_output(path, biases, NODES, "extracted", VDD)


def test_good_output_and_its_counted_sums(tmp_path):
    readings = read(output(tmp_path))
    figures = leakage.summary(readings, 256)
    print(f"figures {figures}")

    # Count VDD, BL, BLB and VNW at 0 V, and VPW and the p-well diode's anode too under bias
    at_zero = (1 + 0.1 + 0.1 + 2) * 1e-9
    biased = (0.4 + 0.1 + 0.1 + 2 + 0.1 + 0.1) * 1e-9
    assert figures["i0_na"] == pytest.approx(at_zero * 1e9)
    assert figures["ibias_na"] == pytest.approx(biased * 1e9)
    assert figures["best_vpw_v"] == -0.6
    assert figures["wells_na"] == pytest.approx(1 + 0.01 + 2 * 0.1)
    assert figures["cells_na"] == pytest.approx(biased * 1e9 - 1.21)
    assert figures["array_ratio"] == pytest.approx(at_zero / biased)
    assert figures["per_bit_pa"] == pytest.approx(biased / 256 * 1e12)


@pytest.mark.parametrize("current,bits,expected", [(2.56e-9, 256, 10.0), (2.5601e-9, 256, 10.0004), (1e-9, 4, 250.0)])
def test_per_bit_current_by_hand(current, bits, expected):
    # Divide by hand: 2.56 nA over 256 bits is 10 pA, the specification's limit
    found = leakage.per_bit_pa(current, bits)
    print(f"{current:g} A over {bits} bits: {found:.4f} pA")
    assert found == pytest.approx(expected)


@pytest.mark.parametrize("current,bits,message", [
    (None, 256, "not a finite number"), ("2.56e-9", 256, "not a finite number"), (float("nan"), 256, "not a finite"),
    (float("inf"), 256, "not a finite"), (-1e-9, 256, "negative"), (1e-9, 0, "not a number of bits"),
])
def test_per_bit_refuses_a_missing_or_garbled_current(current, bits, message):
    with pytest.raises(MeasureError, match=message):
        leakage.per_bit_pa(current, bits)


@pytest.mark.parametrize("order", [(0.0, -0.3, -0.6), (-0.6, -0.3, 0.0), (-0.3, 0.0, -0.6)])
def test_per_bit_takes_the_least_bias_in_any_order(tmp_path, order):
    # Make -0.3 V the least counted current, then -0.6 V, then 0 V
    points = {0.0: currents(), -0.3: currents(vdd=-2e-10, vnw=-1e-9), -0.6: currents(vdd=-4e-10)}
    readings = read(output(tmp_path, {bias: points[bias] for bias in order}), biases=order)
    figures = leakage.summary(readings, 256)
    least = leakage.counted(points[-0.3], -0.3)
    print(f"biases in the order {order}: {figures['per_bit_pa']:.3f} pA at {figures['best_vpw_v']} V")
    assert figures["best_vpw_v"] == -0.3
    assert figures["per_bit_pa"] == pytest.approx(least / 256 * 1e12)


def test_per_bit_fails_on_a_garbled_current_line(tmp_path):
    with pytest.raises(MeasureError, match="is not a number"):
        leakage.summary(read(output(tmp_path, text_for={"VNW": "2.0E-9A"})), 256)


@pytest.mark.parametrize("by_bias,best", [
    ({0.0: 50.0, -0.3: 20.0, -0.6: 30.0}, -0.3),
    ({0.0: 50.0, -0.3: 30.0, -0.6: 20.0}, -0.6),
    ({0.0: 50.0, -0.5: 20.0, -0.6: 20.001}, -0.5),
    ({0.0: 50.0, -0.5: 20.001, -0.6: 20.0}, -0.6),
    ({-0.6: 20.0, -0.5: 20.001, 0.0: 50.0}, -0.6),
    ({-0.6: 20.001, -0.5: 20.0, 0.0: 50.0}, -0.5),
])
def test_least_current_whichever_way_it_comes(by_bias, best):
    print(f"{by_bias}: least at {best} V")
    assert leakage.least(by_bias) == (best, by_bias[best])


def test_least_of_nothing_fails():
    with pytest.raises(MeasureError, match="no bias"):
        leakage.least({})


@pytest.mark.parametrize("ratio,status", [(1.999, "unmet"), (2.0, "met"), (2.001, "met")])
def test_ratio_against_the_specification(tmp_path, ratio, status):
    # Build the biased point so that its counted current is the reference over the ratio
    reference = currents()
    target = leakage.counted(reference, 0.0) / ratio
    biased = currents(vdd=0.0, bl=0.0, blb=0.0, vnw=0.0, vpw=target / 2, pwell=target / 2)
    figures = leakage.summary(read(output(tmp_path, {0.0: reference, -0.6: biased})), 256)
    print(f"ratio {figures['array_ratio']:.4f} is {leakage.verdict(figures['array_ratio'])}")
    assert figures["array_ratio"] == pytest.approx(ratio)
    assert leakage.verdict(figures["array_ratio"]) == status


def test_missing_source_fails(tmp_path):
    with pytest.raises(MeasureError, match="no current line at VPW 0 V for VNW"):
        read(output(tmp_path, drop="VNW"))


@pytest.mark.parametrize("text,message", [("1.0E-9x", "is not a number"), ("nan", "is not a finite number"),
                                          ("inf", "is not a finite number"), ("", "cannot read|is not a number")])
def test_garbled_or_non_finite_number_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        read(output(tmp_path, text_for={"VDD": text}))


def test_empty_and_missing_files_fail(tmp_path):
    path = tmp_path / leakage.OUTPUT
    path.write_text("")
    with pytest.raises(MeasureError, match="no figures at VPW 0, -0.6 V"):
        read(path)
    with pytest.raises(MeasureError, match="no such file"):
        read(tmp_path / "absent.out")


def test_missing_bias_fails(tmp_path):
    with pytest.raises(MeasureError, match="no figures at VPW -0.6 V"):
        read(output(tmp_path, {0.0: currents()}))


@pytest.mark.parametrize("gap,fails", [(0.79, True), (0.81, False)])
def test_metastable_cell(tmp_path, gap, fails):
    name = NODES[2].probes("extracted")[0].removeprefix("xdut.")
    voltages = {name: (0.1 * VDD + gap * VDD, 0.1 * VDD)}
    path = output(tmp_path, voltages=voltages)
    print(f"{name} {gap} VDD apart from its other node")
    if fails:
        with pytest.raises(MeasureError, match="metastable"):
            read(path)
    else:
        read(path)


def test_storage_nodes_hold_a_checkerboard():
    nodes = leakage.storage_nodes(2, 2)
    active = {node.cell: node.high for node in nodes if node.cell[0].startswith("row")}
    print(active)
    assert len(nodes) == 4 * 4
    assert active == {("row0", "endL"): False, ("row0", "endR"): False, ("row1", "endL"): False,
                      ("row1", "endR"): False, ("row0", "bit0"): True, ("row0", "bit1"): False,
                      ("row1", "bit0"): False, ("row1", "bit1"): True}
    assert nodes[0].probes("extracted") == ("xdut.xdummyb_xendl_dq", "xdut.xdummyb_xendl_dqb")
    assert nodes[0].probes("schematic") == ("xdut.xdummyb.xendl.dq", "xdut.xdummyb.xendl.dqb")


@pytest.mark.parametrize("second_gate,passes", [("xrow0_xbit0_q", True), ("xrow0_xbit0_qb", False)])
def test_pairs_must_be_cross_coupled(tmp_path, second_gate, passes):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt sram_1x1 WL0 BL0 BLB0 VDD VSS VPW VNW\n"
                       "X0 xrow0_xbit0_q xrow0_xbit0_qb VDD VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.35\n"
                       f"X1 VDD {second_gate} xrow0_xbit0_qb VNW sky130_fd_pr__pfet_01v8 w=0.42 l=0.35\n.ends\n")
    pair = [leakage.Node(("row0", "bit0"), ("Q", "QB"), True)]
    print(f"second pull-up's gate {second_gate}")
    if passes:
        leakage.check_cross_coupled(netlist, "sram_1x1", pair)
    else:
        with pytest.raises(MeasureError, match="not the cross-coupled nodes"):
            leakage.check_cross_coupled(netlist, "sram_1x1", pair)


def test_table_marks_the_least_and_writes_the_load(tmp_path):
    from eisberg.reports import leakage_table

    # Give one corner a least at -0.3 V and the other at its deepest bias
    points = {"ff_125_1v62": {0.0: currents(), -0.3: currents(vdd=-2e-10), -0.6: currents(vdd=-5e-10)},
              "ss_125_1v62": {0.0: currents(), -0.3: currents(vdd=-5e-10), -0.6: currents(vdd=-2e-10)}}
    runs = {}
    for name, values in points.items():
        (tmp_path / name).mkdir()
        output(tmp_path / name, values)
        runs[name] = read(tmp_path / name / leakage.OUTPUT, tuple(values))
    known = {name: {"name": name, "vdd": VDD, "temp": 125, "process": name[:2]} for name in points}
    assert leakage_table.read_runs(tmp_path, known, 1, 1, (0.0, -0.3, -0.6)).keys() == points.keys()
    marked = {name: [row[1] for row in leakage_table.rows_of(name, readings) if row[-1] == "least"]
              for name, readings in runs.items()}
    print(f"least marked at {marked}")
    assert marked == {"ff_125_1v62": ["-0.3"], "ss_125_1v62": ["-0.6"]}

    # Check the p-well load: the VPW source and the p-well diode, 0.1 nA each
    leakage_table.write_pwell_load(runs, tmp_path / "load.csv", "a test run")
    lines = (tmp_path / "load.csv").read_text().splitlines()
    print("\n".join(lines))
    assert lines[0].startswith("# Generated by")
    assert "ff_125_1v62,-0.6,0.2000" in lines


def test_table_fails_on_a_missing_corner(tmp_path):
    from eisberg.reports import leakage_table

    known = {"tt_27_1v80": {"name": "tt_27_1v80", "vdd": 1.8, "temp": 27, "process": "tt"}}
    with pytest.raises(MeasureError, match="no such file"):
        leakage_table.read_runs(tmp_path, known, 1, 1, (0.0, -0.6))


@pytest.mark.parametrize("ratios,least", [
    ({1.0: [1.4, 1.6], 2.0: [1.9, 2.2], 2.5: [2.1, 2.3], 3.0: [2.3, 2.5]}, 2.5),
    ({3.0: [2.3, 2.5], 2.5: [2.1, 2.3], 2.0: [1.9, 2.2], 1.0: [1.4, 1.6]}, 2.5),
    ({2.0: [2.11, 2.3], 2.5: [2.12, 2.4]}, 2.0),
    ({2.5: [2.12, 2.4], 2.0: [2.11, 2.3]}, 2.0),
    ({2.0: [2.3, 2.099], 2.5: [2.4, 2.101]}, 2.5),
    ({1.0: [1.4, 1.6], 3.0: [2.0, 2.5]}, None),
])
def test_least_factor_reaching_the_target(ratios, least):
    from eisberg.reports import factors

    found = factors.least_factor(ratios, 2.1)
    print(f"{ratios}: least factor {found}")
    assert found == least


def test_factor_sizes_and_allowance():
    from eisberg.reports import factors

    sizes = factors.sizes_for(2.5)
    assert (sizes.pd_width, sizes.ax_width, sizes.pu_width, sizes.pu_length) == (1600, 1050, 420, 350)
    assert factors.sizes_for(3).ax_width == 1260
    assert factors.with_allowance(70.0, 30.0) == pytest.approx(70.0 / 35.0)


def test_deck_holds_vpw_at_ground_at_every_bias():
    from eisberg.benches.wells import Junction, Wells
    junction = Junction(10.0, 20.0, 1)
    ports = ["WL0", "BL0", "BLB0", "VDD", "VSS", "VPW", "VNW"]
    text = leakage.deck("header.spice", "cells.spice", "sram_1x1", ports, VDD, Wells(junction, junction, junction),
                        NODES, "extracted", biases=(0.0, -0.6, -1.2))
    elements, control = text.split(".control")
    print("steps:", [line for line in control.splitlines() if line.startswith(("alterparam", "reset", "op"))])

    # Check that VPW and the p-well diode's anode sit at ground and every other source returns to ref
    assert "\n.param shift=0\nVref ref 0 {shift}\n" in elements and "\nVvpw VPW 0 0\n" in elements
    assert "\nVpwell_anode pwell_a 0 0\n" in elements
    for name in ("Vvdd VDD", "Vvss VSS", "Vwl WL", "Vbl BL", "Vblb BLB", "Vvnw VNW"):
        assert f"\n{name} ref " in elements

    # Check that the .nodeset values move with the shift
    assert "v(xdut.xrow0_xbit0_q)={1.62+shift} v(xdut.xrow0_xbit0_qb)={0+shift}" in elements

    # Check that each bias sets its shift and parses the circuit again before its operating point
    points = control.split("echo \"leakage point ")
    assert "alterparam" not in points[0] and points[0].endswith("\nop\n")
    assert points[1].endswith("alterparam shift=0.6\nreset\nop\n")
    assert points[2].endswith("alterparam shift=1.2\nreset\nop\n")
    assert [point.split("\"")[0] for point in points[1:]] == ["0", "-0.6", "-1.2"]


def test_shift_parses_again_and_takes_no_negative_zero():
    assert leakage.shifted(0.6) == ["alterparam shift=0.6", "reset"]
    assert leakage.shifted(-0.0) == ["alterparam shift=0", "reset"]


@pytest.mark.parametrize("cell, shape", [("sram_16x16", (16, 16)), ("sram_2x2_640_150_420_150_420_350", (2, 2)),
                                         ("sram_16x16_640", None), ("sram_16x16_a_b_c_d_e_f", None)])
def test_shape_of_a_tagged_array(cell, shape):
    print(f"leakage: {cell} gives {shape}")
    if shape is None:
        with pytest.raises(MeasureError):
            leakage.shape_of(cell)
    else:
        assert leakage.shape_of(cell) == shape
