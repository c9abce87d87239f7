"""Butterfly, write margin, sweep reader and area measurements on hand-made inputs."""
import pytest

from eisberg.benches import area, butterfly, write
from eisberg.spice.readers import MeasureError, read_table

STEP = 0.0025


def ramp(value, start, end):
    """An inverter that holds 1 below start, 0 above end, and falls linearly between."""
    if value <= start:
        return 1.0
    if value >= end:
        return 0.0
    return (end - value) / (end - start)


def curves(first, second):
    """(Q, QB) points with Q forced through inverter first and with QB forced through second."""
    sweep = [index * STEP for index in range(int(round(1 / STEP)) + 1)]
    forced_q = [(q, ramp(q, *first)) for q in sweep]
    forced_qb = [(ramp(qb, *second), qb) for qb in sweep]
    return forced_q, forced_qb


def write_table(path, header, rows):
    lines = ["  ".join(header)] + ["  ".join(f"{value:.10e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Largest squares worked by hand. With Q forced through an inverter falling from 0.3 to 0.7 and QB
# forced through one falling from 0.2 to 0.6, the Q-low lobe's square has its lower-left corner at
# (0, 0.6) and its upper-right corner on the falling part of the first curve: 0.6 + s = (0.7 - s) / 0.4,
# so s = 0.46 / 1.4. The Q-high lobe's square runs from (0.7, 0) to the falling part of the second
# curve: 0.7 + s = (0.6 - s) / 0.4, so s = 0.32 / 1.4.
Q_LOW_SIDE = 0.46 / 1.4
Q_HIGH_SIDE = 0.32 / 1.4


@pytest.mark.parametrize("first, second, sides", [((0.3, 0.7), (0.2, 0.6), (Q_HIGH_SIDE, Q_LOW_SIDE)),
                                                  ((0.2, 0.6), (0.3, 0.7), (Q_LOW_SIDE, Q_HIGH_SIDE))])
def test_smaller_lobe_in_both_orders(first, second, sides):
    smaller = "Q-high" if sides[0] < sides[1] else "Q-low"
    print(f"butterfly: the {smaller} lobe is the smaller")
    assert butterfly.lobes(*curves(first, second)) == pytest.approx(sides, abs=1e-3)
    assert butterfly.snm(*curves(first, second)) == pytest.approx(Q_HIGH_SIDE, abs=1e-3)


def test_symmetric_ramps():
    print("butterfly: two inverters falling from 0.3 to 0.7 give squares of 0.3")
    assert butterfly.lobes(*curves((0.3, 0.7), (0.3, 0.7))) == pytest.approx((0.3, 0.3), abs=1e-3)


def test_ideal_steps():
    print("butterfly: ideal inverters switching at 0.5 and 0.4 give rectangles of 0.4 by 0.5")
    forced_q = [(0, 1), (0.5, 1), (0.5, 0), (1, 0)]
    forced_qb = [(1, 0), (1, 0.4), (0, 0.4), (0, 1)]
    assert butterfly.lobes(forced_q, forced_qb) == pytest.approx((0.4, 0.5), abs=1e-3)


def test_curves_that_do_not_cross_fail():
    print("butterfly: a cell stuck at Q high has one lobe and fails")
    forced_q, _ = curves((0.3, 0.7), (0.3, 0.7))
    stuck = [(1.0, index * STEP) for index in range(401)]
    with pytest.raises(MeasureError, match="do not cross"):
        butterfly.snm(forced_q, stuck)


def test_rising_curve_fails():
    print("butterfly: a curve that rises is refused")
    forced_q, forced_qb = curves((0.3, 0.7), (0.3, 0.7))
    forced_q[100] = (forced_q[100][0], forced_q[100][1] - 0.5)
    forced_q[101] = (forced_q[101][0] + 0.01, forced_q[101][1] + 0.5)
    with pytest.raises(MeasureError, match="not monotonic"):
        butterfly.snm(forced_q, forced_qb)


def test_butterfly_from_files(tmp_path, monkeypatch, capsys):
    print("butterfly: the post script prints the margin from the bench's two tables")
    forced_q, forced_qb = curves((0.3, 0.7), (0.2, 0.6))
    header = ["v-sweep", "v(xdut.xrow0.xbit0.q)", "v(xdut.xrow0.xbit0.qb)"]
    write_table(tmp_path / "read_q.txt", header, [(q, q, qb) for q, qb in forced_q])
    write_table(tmp_path / "read_qb.txt", header, [(qb, q, qb) for q, qb in forced_qb])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert butterfly.main(["read"]) == 0
    assert f"snm_mv = {Q_HIGH_SIDE * 1000:.1f}" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["missing column", "empty", "garbled", "no file"])
def test_bad_butterfly_files_fail(tmp_path, monkeypatch, capsys, case):
    print(f"butterfly: a table with {case} fails")
    forced_q, forced_qb = curves((0.3, 0.7), (0.3, 0.7))
    header = ["v-sweep", "v(xdut.xrow0.xbit0.q)", "v(xdut.xrow0.xbit0.qb)"]
    write_table(tmp_path / "hold_qb.txt", header, [(qb, q, qb) for q, qb in forced_qb])
    if case == "missing column":
        write_table(tmp_path / "hold_q.txt", header[:2], [(q, q) for q, _ in forced_q])
    elif case == "empty":
        (tmp_path / "hold_q.txt").write_text("")
    elif case == "garbled":
        write_table(tmp_path / "hold_q.txt", header, [(q, q, qb) for q, qb in forced_q])
        text = (tmp_path / "hold_q.txt").read_text().replace("e+00", "e+0x", 1)
        (tmp_path / "hold_q.txt").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert butterfly.main(["hold"]) == 1
    captured = capsys.readouterr()
    assert "butterfly: " in captured.err and "snm_mv" not in captured.out


def test_reader_refuses_nan(tmp_path):
    print("sweep reader: a nan that ngspice may write is refused")
    path = tmp_path / "t.txt"
    path.write_text("v-sweep v(q) v(qb)\n0 0 1\n0.5 nan 0.5\n1 1 0\n")
    with pytest.raises(MeasureError, match="line 3: not a finite number"):
        read_table(path, ["q)", "qb)"])


def test_reader_names_the_wrong_column(tmp_path):
    print("sweep reader: a column in the wrong place is refused")
    write_table(tmp_path / "t.txt", ["v-sweep", "v(qb)", "v(q)"], [(0, 0, 1), (1, 1, 0)])
    with pytest.raises(MeasureError, match="should end with 'q\\)'"):
        read_table(tmp_path / "t.txt", ["q)", "qb)"])


# Write sweeps as (WL, VDD, Q, QB); the clean one flips between WL 1.0 and 1.1 V
def clean_sweep():
    rows = []
    for index in range(19):
        wl = index * 0.1
        rows.append((wl, 1.8, 1.8, 0.0) if index <= 10 else (wl, 1.8, 0.0, 1.8))
    return rows


def test_write_margin_at_the_crossing():
    print("write: a flip halfway from 1.0 to 1.1 V gives 1.8 - 1.05 V")
    assert write.margin(clean_sweep()) == pytest.approx(0.75, abs=1e-9)


def test_write_margin_takes_the_first_crossing():
    print("write: a sweep that flips back takes its first crossing")
    rows = clean_sweep()
    rows[15] = (rows[15][0], 1.8, 1.8, 0.0)
    assert write.margin(rows) == pytest.approx(0.75, abs=1e-9)


def test_write_flipped_at_the_first_point_fails():
    print("write: a cell flipped at WL = 0 fails (design review R6)")
    rows = [(wl, vdd, 0.0, 1.8) for wl, vdd, _, _ in clean_sweep()]
    with pytest.raises(MeasureError, match="did not start holding Q high"):
        write.margin(rows)


def test_write_never_flipped_fails():
    print("write: a cell that never flips fails")
    rows = [(wl, vdd, 1.8, 0.0) for wl, vdd, _, _ in clean_sweep()]
    with pytest.raises(MeasureError, match="never flipped"):
        write.margin(rows)


def test_write_post_script_fails_on_a_missing_file(tmp_path, monkeypatch, capsys):
    print("write: a missing table fails")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert write.main([]) == 1
    assert "no such file" in capsys.readouterr().err


def _area_inputs(tmp_path):
    from eisberg import gds
    from eisberg.compile.array import compile_array
    gds.write(compile_array(2, 2, 2), tmp_path)
    netlist = tmp_path / "block.spice"
    netlist.write_text("X1 xrow0_xbit0_q xrow0_xbit0_qb VSS VPW sky130_fd_pr__nfet_01v8\n")
    return netlist


def test_area_of_the_generated_bitcell(tmp_path, capsys):
    """By hand: the frame is 6.50 um wide, the starting cell's 4.58 um and twice the 0.96 um by
    which the pull-down grew from 0.64 to 1.60 um, and 1.12 um high from the VSS contact's centre
    to the bit-line contact's, so one bit takes 7.28 um2."""
    print("area: the generated bitcell is placed at 6.50 um by 1.12 um")
    netlist = _area_inputs(tmp_path)
    assert area.main([str(tmp_path), "sram_2x2", str(netlist)]) == 0
    assert "bitcell_um2 = 7.2800" in capsys.readouterr().out


@pytest.mark.parametrize("case", ["no gds", "garbled gds", "no labels", "no netlist", "no mirrored pair"])
def test_bad_area_inputs_fail(tmp_path, capsys, case):
    print(f"area: {case} fails")
    netlist = _area_inputs(tmp_path)
    if case == "no gds":
        (tmp_path / "sram_activerow2.gds").unlink()
    elif case == "garbled gds":
        (tmp_path / "sram_2x2.gds").write_bytes(b"not a gds file")
    elif case == "no labels":
        netlist.write_text("X1 a xrow0_xbit0_qb VSS VPW sky130_fd_pr__nfet_01v8\n")
    elif case == "no netlist":
        netlist = tmp_path / "missing.spice"
    elif case == "no mirrored pair":
        from eisberg import gds
        from eisberg.compile.array import compile_array
        gds.write(compile_array(2, 1, 2), tmp_path)
        (tmp_path / "sram_activerow1.gds").rename(tmp_path / "sram_activerow2.gds")
    assert area.main([str(tmp_path), "sram_2x2", str(netlist)]) == 1
    assert "area: " in capsys.readouterr().err


def test_pitch_of_mirrored_pairs_in_both_orders():
    """Upright at 0 and mirrored at 9.16 um give 4.58 um, whichever order the file lists them in."""
    placements = [("a", 0, False), ("b", 9160, True), ("c", 9160, False), ("d", 18320, True)]
    assert area._pitch(placements, "row") == 4580
    assert area._pitch(placements[::-1], "row") == 4580
    with pytest.raises(area.MeasureError):
        area._pitch([("a", 0, False), ("b", 9160, True), ("c", 9160, False), ("d", 18330, True)], "row")
    print("pairs at one pitch pass, unequal pitches fail")
