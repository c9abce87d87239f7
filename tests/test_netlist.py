"""Netlister: drawn junctions, the transistors of sram_2x2 and the include lines."""
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from eisberg import gds, netlist
from eisberg.compile.array import compile_array
from eisberg.primitives.bitcell import Sizes, bitcell
from eisberg.tech import LAYERS


def _region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))


def test_pull_down_junctions_match_the_drawn_diffusion(tmp_path):
    """AD and AS of the left pull-down against its diffusion measured in the GDS file.

    By hand: the source runs from the diffusion's lower edge, 0.145 um below the VSS contact's
    centre at 0.600 um, to the gate's lower edge at 0.925 um, so AS = 0.64 x 0.470 = 0.3008 um2
    and PS = 2 x (0.64 + 0.470) = 2.22 um, the gate edge included.
    The drain is half of the diffusion between pull-down and access gates, which the test
    measures from the drawn shapes.
    """
    cell, frame = bitcell()
    path = gds.write(cell, tmp_path)[0]
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    diffusion = _region(layout, top, "diff") - _region(layout, top, "poly")
    contacts = _region(layout, top, "licon")

    # Measure the pieces that hold the left VSS and Q contacts
    def piece_at(x, y):
        point = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
        pieces = [piece for piece in diffusion.each_merged() if not (db.Region(piece) & point).is_empty()]
        assert len(pieces) == 1
        return pieces[0].area() / 1e6

    source = piece_at(frame.n_contact, frame.vss_rail)
    shared = piece_at(frame.n_contact, frame.q)
    device = next(device for device in cell.devices if device.name == "PDL")
    print(f"drawn AS {source:.4f} um2, AD {shared / 2:.4f} um2; netlist AS {device.source_area / 1e6:.4f},"
          f" AD {device.drain_area / 1e6:.4f}")
    assert source == pytest.approx(0.64 * 0.470, rel=1e-9)
    assert device.source_area / 1e6 == pytest.approx(source, rel=0.01)
    assert device.drain_area / 1e6 == pytest.approx(shared / 2, rel=0.01)
    assert not contacts.is_empty()

    # Read the same figures back from the written netlist
    text = netlist.subcircuit(cell)
    line = next(line for line in text.splitlines() if line.startswith("XPDL "))
    values = dict(re.findall(r"(\w+)=([0-9.e+-]+)", line))
    assert float(values["as"]) == pytest.approx(source, rel=0.01)
    assert float(values["ad"]) == pytest.approx(shared / 2, rel=0.01)
    assert float(values["ps"]) == pytest.approx(2 * (0.64 + 0.470), rel=0.01)


def _model(line):
    """The model or subcircuit of an instance line: its last field that is no parameter."""
    return next(field for field in reversed(line.split()) if "=" not in field)


def _count(folder, name, factor=1, counts=None):
    """Transistors below a subcircuit, by model and by the net on the bitcell's word line."""
    counts = counts if counts is not None else {}
    text = (folder / f"{name}.spice").read_text()
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        model = _model(line)
        if model.startswith("sky130_fd_pr__"):
            sizes = tuple(field for field in fields if field.startswith(("w=", "l=")))
            counts[(name, model, sizes)] = counts.get((name, model, sizes), 0) + factor
        else:
            _count(folder, model, factor, counts)
    return counts


def test_sram_2x2_holds_24_transistors_and_its_dummies(tmp_path):
    top = compile_array(2, 2, 2, storage_labels=True)
    netlist.write(top, tmp_path)
    counts = _count(tmp_path, top.name)
    for key, number in sorted(counts.items()):
        print(f"{number:3d} {key}")
    active = sum(number for (name, _model, _sizes), number in counts.items() if name == "sram_bitcell")
    dummies = sum(number for (name, _model, _sizes), number in counts.items() if name != "sram_bitcell")

    # The active and dummy-row cells are bitcells; split them by their word line
    text = (tmp_path / "sram_dummyrow2.spice").read_text()
    dummy_row_cells = sum(1 for line in text.splitlines() if line.endswith(" sram_bitcell"))
    sizes = Sizes()
    expected = {("sky130_fd_pr__nfet_01v8", (f"w={sizes.pd_width / 1000:g}", f"l={sizes.pd_length / 1000:g}")): 2,
                ("sky130_fd_pr__nfet_01v8", (f"w={sizes.ax_width / 1000:g}", f"l={sizes.ax_length / 1000:g}")): 2,
                ("sky130_fd_pr__pfet_01v8", (f"w={sizes.pu_width / 1000:g}", f"l={sizes.pu_length / 1000:g}")): 2}
    per_cell = {(model, sizes): number for (name, model, sizes), number in counts.items() if name == "sram_bitcell"}
    cells = active // 6
    assert cells == 4 + 2 * dummy_row_cells
    for key, number in expected.items():
        assert per_cell[key] == number * cells
    assert active - 6 * 2 * dummy_row_cells == 24

    # The ring: an edge cell at both ends of each of the four rows, and the two dummy rows
    assert dummies == 6 * 2 * 4
    print(f"24 active transistors; dummies: {6 * 2 * dummy_row_cells} in dummy rows, {dummies} in edge cells")


def _includes_and_children(text):
    """The files that a SPICE text includes, and the project cells that its instances name."""
    includes = re.findall(r"^\.include (\S+)$", text, re.M)
    children = []
    for line in text.splitlines():
        if line.startswith("X"):
            model = _model(line)
            if not model.startswith("sky130_fd_pr__") and model not in children:
                children.append(model)
    return includes, children


@pytest.mark.parametrize("rows,columns,pitch", [(2, 2, 2), (16, 16, 8)])
def test_each_file_includes_exactly_its_children(tmp_path, rows, columns, pitch):
    top = compile_array(rows, columns, pitch, storage_labels=(rows, columns) == (2, 2))
    netlist.write(top, tmp_path)
    for cell in top.children() + [top]:
        text = (tmp_path / f"{cell.name}.spice").read_text()
        includes, children = _includes_and_children(text)
        placed = sorted({instance.cell.name for instance in cell.instances})
        print(f"{cell.name}: includes {includes}")
        assert len(includes) == len(set(includes))
        assert includes == [f"{name}.spice" for name in children]
        assert sorted(children) == placed
        assert all((tmp_path / name).is_file() for name in includes)
        assert len(re.findall(r"^\.subckt ", text, re.M)) == 1


def test_includes_name_only_what_the_file_places():
    """A row that places no bitcell includes none, and a bitcell includes nothing."""
    top = compile_array(2, 2, 2)
    cells = {cell.name: cell for cell in top.children()}
    for name, expected in (("sram_bitcell", []), ("sram_taprow2", ["sram_tapend.spice", "sram_tap.spice"]),
                           ("sram_activerow2", ["sram_edge.spice", "sram_bitcell.spice"])):
        includes, _ = _includes_and_children(netlist.subcircuit(cells[name]))
        print(f"{name}: {includes}")
        assert includes == expected


def test_sram_2x2_schematic_reads_on_its_own_in_ngspice(tmp_path):
    """ngspice reads sram_2x2.spice alone, finds every child through the includes, and holds a written cell."""
    top = compile_array(2, 2, 2, storage_labels=True)
    netlist.write(top, tmp_path / "spice")
    models = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    sources = {"VDD": 1.8, "VNW": 1.8, "VSS": 0, "VPW": 0, "WL0": 0, "WL1": 0,
               "BL0": 1.8, "BL1": 1.8, "BLB0": 1.8, "BLB1": 1.8}
    deck = [f"{top.name} read on its own", f".lib {models} tt", f".include {tmp_path / 'spice' / top.name}.spice"]
    deck += [f"V{net} {net} 0 {volts}" for net, volts in sources.items()]
    deck += [f"Xdut {' '.join(top.ports)} {top.name}",
             ".nodeset v(xdut.xrow0.xbit0.q)=1.8 v(xdut.xrow0.xbit0.qb)=0",
             ".control", "op", "print v(xdut.xrow0.xbit0.q) v(xdut.xrow0.xbit0.qb)", ".endc", ".end"]
    run = tmp_path / "run"
    run.mkdir()
    (run / "deck.sp").write_text("\n".join(deck) + "\n")

    # Run one thread in its own folder; the operating point is bounded by ngspice's iteration count
    print(f"running ngspice on {top.name}.spice with the tt models")
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=run, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    output = result.stdout + result.stderr
    values = dict(re.findall(r"^(v\(\S+\)) = (\S+)$", output, re.M))
    print(f"ngspice exit {result.returncode}, values {values}")
    assert result.returncode == 0, output[-2000:]
    assert not re.search(r"^\s*error", output, re.M | re.I), output[-2000:]
    assert float(values["v(xdut.xrow0.xbit0.q)"]) == pytest.approx(1.8, abs=0.01)
    assert float(values["v(xdut.xrow0.xbit0.qb)"]) == pytest.approx(0, abs=0.01)
