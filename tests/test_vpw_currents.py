"""The p-well current breakdown: one nfet's parts by hand, the array's sum, its closure, its reader and its table."""
import pytest

from eisberg.benches import vpw_currents
from eisberg.spice.readers import MeasureError

CELLS = vpw_currents.kinds(16, 16)


def device(ibd=-1e-15, ibs=-2e-15, igidl=0.0, igisl=0.0, isub=1e-17, igb=0.0, vbs=-0.6, vds=1.8):
    return {"ibd": ibd, "ibs": ibs, "igidl": igidl, "igisl": igisl, "isub": isub, "igb": igb, "vbs": vbs, "vds": vds}


def devices(**changes):
    return {kind: {nfet: device(**changes) for nfet in vpw_currents.NFETS} for kind in CELLS}


def test_one_nfet_by_hand():
    # Body at -0.6 V, source at 0 V and drain at 1.8 V: gmin carries 1e-15 x (0.6 + 2.4) = 3 fA
    parts = vpw_currents.body_parts(device(ibd=-4e-15, ibs=-1e-15, igidl=2e-16, isub=1e-17, igb=5e-18))
    print(parts)
    assert parts["gmin"] == pytest.approx(3e-15)
    assert parts["junction"] == pytest.approx(5e-15 - 3e-15)
    assert parts["gidl"] == pytest.approx(2e-16) and parts["channel"] == pytest.approx(1e-17)
    assert parts["gate"] == pytest.approx(5e-18)


def test_kinds_count_every_cell_of_the_array():
    # 256 active cells, 32 row edges, 32 dummy cells and 4 dummy edges hold the 324 storage pairs
    assert sum(count for _, count in CELLS.values()) == 324
    assert CELLS["active"] == ("xrow0.xbit0", 256) and CELLS["dummy_edge"] == ("xdummyb.xendl", 4)


def test_array_sum_scales_each_kind_by_its_count():
    found = devices()
    found["dummy"] = {nfet: device(ibd=-11e-15) for nfet in vpw_currents.NFETS}
    per_cell, array = vpw_currents.breakdown(found, CELLS)
    one = sum(vpw_currents.body_parts(device()).values()) * 4
    dummy = sum(vpw_currents.body_parts(device(ibd=-11e-15)).values()) * 4
    print(per_cell["dummy"], array)
    assert sum(per_cell["active"].values()) == pytest.approx(one)
    assert sum(array.values()) == pytest.approx(one * (256 + 32 + 4) + dummy * 32)


def reading(vpw):
    return {"current": {"VPW": vpw, "PWELL": -2.4e-14}, "voltage": {}}


@pytest.mark.parametrize("scale,passes", [(1.049, True), (1.051, False), (0.951, True), (0.949, False), (2.0, False),
                                          (0.5, False)])
def test_closure_within_five_percent(scale, passes):
    # The bench's reading just inside and just past 5% above and below the devices' sum
    _, array = vpw_currents.breakdown(devices(), CELLS)
    total = sum(array.values())
    if passes:
        figures = vpw_currents.summary(reading(total / scale), devices(), CELLS)
        print(figures)
        assert figures["closure"] == pytest.approx(scale)
        assert figures["pwell_pa"] == pytest.approx(0.024)
    else:
        with pytest.raises(MeasureError, match="outside 5%"):
            vpw_currents.summary(reading(total / scale), devices(), CELLS)


def test_current_into_the_pwell_fails():
    with pytest.raises(MeasureError, match="not a current out of the p-well"):
        vpw_currents.summary(reading(-5e-12), devices(), CELLS)


def printed(found):
    lines = ["leakage point -0.6"]
    for kind, nfets in found.items():
        for nfet, values in nfets.items():
            lines += [f"device {kind}.{nfet} {name} {value:.6E}" for name, value in values.items()]
    return "\n".join(lines) + "\n"


def test_reader_takes_every_device_figure(tmp_path):
    path = tmp_path / "leakage.out"
    path.write_text(printed(devices()))
    assert vpw_currents.read_devices(path, CELLS) == devices()


@pytest.mark.parametrize("edit,message", [
    (lambda text: text.replace("device active.xpdl isub 1.000000E-17\n", ""), "no isub of active.xpdl"),
    (lambda text: text.replace("device active.xpdl isub 1.000000E-17", "device active.xpdl isub 1.0x"), "line"),
    (lambda text: text + "device active.xpdl isub 1e-17\n", "printed twice"),
    (lambda text: text + "device active.xpul isub 1e-17\n", "unknown device figure"),
    (lambda text: text + "device active.xpdl\n", "cannot read")])
def test_reader_refuses_a_missing_garbled_or_unknown_line(tmp_path, edit, message):
    path = tmp_path / "leakage.out"
    path.write_text(edit(printed(devices())))
    with pytest.raises(MeasureError, match=message):
        vpw_currents.read_devices(path, CELLS)


def test_probe_lines_name_the_schematic_devices():
    lines = vpw_currents.probe_lines(CELLS)
    assert len(lines) == 4 * 4 * len(vpw_currents.PARAMETERS)
    assert ("echo \"device active.xpdl ibd $&@m.xdut.xrow0.xbit0.xpdl.msky130_fd_pr__nfet_01v8[ibd]\"" in lines)


def test_extracted_netlist_is_refused(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sram_16x16 VDD VSS VPW VNW\nX0 a b c VPW sky130_fd_pr__nfet_01v8\n.ends\n")
    with pytest.raises(MeasureError, match="signoff sim --schematic"):
        vpw_currents.measure("header.spice", netlist, "sram_16x16", tmp_path, 1.8, tmp_path)


def test_table_of_two_corners_and_its_refusals(tmp_path):
    figures = {name: 1.0 for name, _, _ in vpw_currents.ROWS} | {"vpw_pa": 21862.3, "closure": 0.999999}
    for corner in ("ff_125_1v98", "tt_27_1v80"):
        folder = tmp_path / "currents" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text("vpw_currents: a run\n" + "".join(f"{name} = {value:.6g}\n"
                                                                               for name, value in figures.items()))
    text = vpw_currents.table(tmp_path, "a run on commit 0000000")
    print(text)
    assert "ff_125_1v98  tt_27_1v80" in text and "21862" in text and "0.9999" not in text and "1.0000" in text

    # Refuse a run without one figure, and a folder without runs
    (tmp_path / "currents" / "tt_27_1v80" / "command.log").write_text("vpw_pa = 5.8\n")
    with pytest.raises(MeasureError, match="no junction_pa"):
        vpw_currents.table(tmp_path, "a run")
    with pytest.raises(MeasureError, match="no runs of the currents bench"):
        vpw_currents.table(tmp_path / "none", "a run")
