"""Netlister: drawn junctions, the transistors of sram_2x2 and the include lines."""
import os
import re
import subprocess
from pathlib import Path

import klayout.db as db
import pytest

from eisberg import gds, netlist
from eisberg.checks.blocks import region
from eisberg.compile.array import compile_array
from eisberg.primitives.bitcell import BOUNDARIES, Sizes, bitcell


def _diffusion_piece(folder, cell, x, y, frame, clip):
    """Area and perimeter in um of the diffusion piece, off the gates, that holds the point.

    With clip, the piece is cut at the cell's frame, where a shared diffusion runs on into the
    mirrored row, and the cut edge is not counted.
    """
    layout = db.Layout()
    layout.read(str(gds.write(cell, folder)[0]))
    top = layout.top_cell()
    diffusion = region(layout, top, "diff") - region(layout, top, "poly")
    point = db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))
    pieces = [db.Region(piece) for piece in diffusion.each_merged() if not (db.Region(piece) & point).is_empty()]
    assert len(pieces) == 1
    piece = pieces[0]
    perimeter = piece.perimeter()
    if clip:
        frame_box = db.Region(db.Box(0, 0, frame.width, frame.height))
        inside = piece & frame_box
        cut = (piece - frame_box).edges() & frame_box.edges()
        return inside.area() / 1e6, (inside.perimeter() - cut.length()) / 1000
    return piece.area() / 1e6, perimeter / 1000


@pytest.mark.parametrize("boundary", BOUNDARIES, ids=lambda boundary: boundary.tag or "both")
def test_pull_down_source_matches_a_hand_calculation(tmp_path, boundary):
    """AS and PS of the left pull-down against a hand calculation and the drawn diffusion.

    By hand: the pull-down gate starts 0.140 um above the VSS contact's centre, which is the cell's
    lower edge. Where that edge is shared, the source is the 1.60 um wide strip up to the gate,
    AS = 1.60 x 0.140 = 0.224 um2, and its edge is the gate's and both sides', PS = 1.60 + 2 x
    0.140 = 1.88 um. Where it is not, the diffusion runs 0.125 um on past the contact's centre and
    its far end counts as well, AS = 1.60 x 0.265 = 0.424 um2 and PS = 2 x (1.60 + 0.265) = 3.73 um.
    """
    cell, frame = bitcell(boundary=boundary)
    device = next(device for device in cell.devices if device.name == "PDL")
    expected = (0.224, 1.88) if boundary.vss else (0.424, 3.73)
    drawn = _diffusion_piece(tmp_path, cell, frame.n_contact, frame.gate_low // 2, frame, clip=boundary.vss)
    print(f"{cell.name}: hand AS {expected[0]} PS {expected[1]}; drawn {drawn[0]:.4f} {drawn[1]:.4f};"
          f" netlist {device.source_area / 1e6:.4f} {device.source_perimeter / 1000:.4f}")
    assert drawn == pytest.approx(expected, rel=1e-9)
    assert (device.source_area / 1e6, device.source_perimeter / 1000) == pytest.approx(expected, rel=1e-9)

    # Read the same figures back from the written netlist
    line = next(line for line in netlist.subcircuit(cell).splitlines() if line.startswith("XPDL "))
    values = dict(re.findall(r"(\w+)=([0-9.e+-]+)", line))
    assert (float(values["as"]), float(values["ps"])) == pytest.approx(expected, rel=1e-6)


def test_shared_storage_node_is_halved_between_its_devices(tmp_path):
    """The Q diffusion between pull-down and access is one piece; each device takes half."""
    cell, frame = bitcell()
    area, perimeter = _diffusion_piece(tmp_path, cell, frame.n_contact, frame.q, frame, clip=False)
    devices = {device.name: device for device in cell.devices}
    print(f"Q piece {area:.4f} um2, {perimeter:.3f} um; PDL AD {devices['PDL'].drain_area / 1e6:.5f},"
          f" AXL AS {devices['AXL'].source_area / 1e6:.5f}")
    for value in (devices["PDL"].drain_area, devices["AXL"].source_area):
        assert value / 1e6 == pytest.approx(area / 2, rel=0.01)
    for value in (devices["PDL"].drain_perimeter, devices["AXL"].source_perimeter):
        assert value / 1000 == pytest.approx(perimeter / 2, rel=0.01)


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
    bits = sum(number for (name, _model, _sizes), number in counts.items() if name.startswith("sram_bitcell"))
    edges = sum(number for (name, _model, _sizes), number in counts.items() if name.startswith("sram_edge"))

    # The dummy rows hold bitcells too; count them from the rows that the top places
    dummy_row_cells = 0
    for line in (tmp_path / f"{top.name}.spice").read_text().splitlines():
        if line.startswith("X") and _model(line).startswith("sram_dummyrow"):
            text = (tmp_path / f"{_model(line)}.spice").read_text()
            dummy_row_cells += sum(1 for row_line in text.splitlines() if _model(row_line).startswith("sram_bitcell")
                                   and row_line.startswith("X"))
    sizes = Sizes()
    expected = {("sky130_fd_pr__nfet_01v8", (f"w={sizes.pd_width / 1000:g}", f"l={sizes.pd_length / 1000:g}")): 2,
                ("sky130_fd_pr__nfet_01v8", (f"w={sizes.ax_width / 1000:g}", f"l={sizes.ax_length / 1000:g}")): 2,
                ("sky130_fd_pr__pfet_01v8", (f"w={sizes.pu_width / 1000:g}", f"l={sizes.pu_length / 1000:g}")): 2}
    per_cell = {}
    for (name, model, device_sizes), number in counts.items():
        if name.startswith("sram_bitcell"):
            per_cell[(model, device_sizes)] = per_cell.get((model, device_sizes), 0) + number
    cells = bits // 6
    assert dummy_row_cells == 4
    assert cells == 4 + dummy_row_cells
    for key, number in expected.items():
        assert per_cell[key] == number * cells
    assert bits - 6 * dummy_row_cells == 24

    # The ring: an edge cell at both ends of each of the four rows
    assert edges == 6 * 2 * 4
    print(f"24 active transistors; dummies: {6 * dummy_row_cells} in dummy rows, {edges} in edge cells")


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


@pytest.mark.parametrize("rows,columns,pitch", [(2, 2, 2), (16, 16, 16), (16, 16, 8)])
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
