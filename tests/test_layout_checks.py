"""The grid, same-layout and dummy checks, on the cases of tests/cases/layout and on planted faults."""
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import project_copy
from eisberg import gds
from eisberg.checks import dummies, grid, same_layout
from eisberg.checks.blocks import LayoutProblem
from eisberg.primitives.resistors import res_string

CASES = "tests/cases/layout"
FAULT = "tests/faults/edge_offgrid.patch"


def gds_from_case(root, case, folder, name=None):
    """The GDS2 text case written as folder/NAME.gds, NAME the case's top cell unless given."""
    layout = db.Layout()
    layout.read(str(root / CASES / f"{case}.txt"))
    top = layout.top_cell().name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name or top}.gds"
    layout.write(str(path))
    return path, top


@pytest.mark.parametrize("case,offenders", [("grid_on", 0), ("grid_vertex_off", 1), ("grid_instance_on", 0),
                                            ("grid_instance_off", 1)])
def test_grid_case(root, tmp_path, capsys, case, offenders):
    _, top = gds_from_case(root, case, tmp_path)
    found = grid.check_block(tmp_path, top)
    output = capsys.readouterr().out
    print(output)
    assert found == offenders
    if offenders:
        assert "off the 5 nm grid" in output
        assert ("instance of grid_child origin at (1.0000, 1.0010) um" if "instance" in case
                else "layer 68/20 vertex at (0.5010, 0.5000) um") in output


def test_grid_main_fails_on_one_offender_among_passing_blocks(root, tmp_path):
    tops = [gds_from_case(root, case, tmp_path)[1] for case in ("grid_on", "grid_vertex_off", "grid_instance_on")]
    assert grid.main([str(tmp_path), tops[0], tops[2]]) == 0
    assert grid.main([str(tmp_path), *tops]) == 1


def test_grid_fails_on_missing_empty_and_garbled_files(tmp_path, capsys):
    (tmp_path / "empty.gds").write_bytes(b"")
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    for block, message in (("missing", "no such file"), ("empty", "empty file"), ("garbled", "not readable")):
        assert grid.check_block(tmp_path, block) == 1
        output = capsys.readouterr().out
        print(output)
        assert message in output


def test_grid_fails_on_a_missing_child_file(root, tmp_path, capsys):
    layout = db.Layout()
    layout.read(str(root / CASES / "grid_instance_on.txt"))
    parent = layout.cell("grid_instance_on")
    ghost = layout.create_cell("absent_child")
    ghost.ghost_cell = True
    parent.insert(db.CellInstArray(ghost.cell_index(), db.Trans(0, 0)))
    layout.write(str(tmp_path / "grid_instance_on.gds"))
    assert grid.check_block(tmp_path, "grid_instance_on") == 1
    assert "absent_child.gds: no such file" in capsys.readouterr().out


def test_same_layout_passes_identical_files(root, tmp_path):
    gds_from_case(root, "same_square", tmp_path / "gds")
    written, top = gds_from_case(root, "same_square", tmp_path / "written")
    assert same_layout.compare(tmp_path / "gds", top, written) == []


def test_same_layout_fails_a_shape_moved_by_5_nm_in_both_orders(root, tmp_path):
    for drawn, other in (("same_square", "same_square_moved"), ("same_square_moved", "same_square")):
        folder = tmp_path / drawn
        gds_from_case(root, drawn, folder / "gds")
        written, top = gds_from_case(root, other, folder / "written")
        found = same_layout.compare(folder / "gds", top, written)
        print(f"{drawn} against {other}: {found}")
        assert [(layer, round(area, 4)) for layer, area, _ in found] == [("68/20", 0.005)]
        assert found[0][2] == "(0.000, 0.000) to (0.505, 0.500) um"


def test_same_layout_fails_a_layer_in_one_file_only(root, tmp_path):
    gds_from_case(root, "same_square", tmp_path / "gds")
    written, top = gds_from_case(root, "same_square", tmp_path / "written")
    layout = db.Layout()
    layout.read(str(written))
    layout.cell(top).shapes(layout.layer(69, 20)).insert(db.Box(0, 0, 140, 140))
    layout.write(str(written))
    assert [layer for layer, _, _ in same_layout.compare(tmp_path / "gds", top, written)] == ["69/20"]


def test_same_layout_fails_on_missing_files(root, tmp_path, capsys):
    gds_from_case(root, "same_square", tmp_path / "gds")
    with pytest.raises(LayoutProblem, match="no such file"):
        same_layout.compare(tmp_path / "gds", "same", tmp_path / "written" / "same.gds")
    with pytest.raises(LayoutProblem, match="no such file"):
        same_layout.compare(tmp_path / "nothing", "same", tmp_path / "gds" / "same.gds")

    # A missing .mag fails before Magic runs
    assert same_layout.check_block(tmp_path / "gds", tmp_path / "mag", tmp_path / "written", "same") == 1
    assert "same.mag: no such file" in capsys.readouterr().out


def test_edge_offgrid_fault_is_caught(root, tmp_path):
    folder = project_copy(root, tmp_path, FAULT)
    print(f"building sram_2x2 under {FAULT} in {folder}")
    subprocess.run([sys.executable, "-m", "eisberg.cli", "--out", "build", "--pitch", "2", "--mag", "2x2"],
                   cwd=folder, check=True, stdin=subprocess.DEVNULL)
    done = subprocess.run([sys.executable, "-m", "eisberg.checks.grid", "build/gds", "sram_2x2"], cwd=folder,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "instance of sram_edge origin at (0.0000, -0.0010) um is off the 5 nm grid" in done.stdout

    # Check that the same-layout check sees the snapped placement too
    done = subprocess.run([sys.executable, "-m", "eisberg.checks.same_layout", "--gds", "build/gds", "--mag",
                           "build/mag", "--out", "build/same-layout", "sram_2x2"], cwd=folder,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1


@pytest.mark.parametrize("case,fails,says", [("dummies_both", 0, "a dummy at both ends"),
                                             ("dummies_no_left", 1, "its left end segment is wired"),
                                             ("dummies_no_right", 1, "its right end segment is wired")])
def test_dummy_check_cases(root, tmp_path, capsys, case, fails, says):
    _, top = gds_from_case(root, case, tmp_path)
    assert dummies.check_block(tmp_path, top) == fails
    output = capsys.readouterr().out
    print(output)
    assert says in output


def test_dummy_check_fails_on_unreadable_and_missing_files(tmp_path, capsys):
    (tmp_path / "garbled.gds").write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    assert dummies.check_block(tmp_path, "garbled") == 1
    assert dummies.check_block(tmp_path, "absent") == 1
    output = capsys.readouterr().out
    print(output)
    assert "not readable" in output and "no such file" in output


def test_dummy_check_on_the_drawn_string(tmp_path, capsys):
    top = res_string(4)
    gds.write(top, tmp_path)
    assert dummies.check_block(tmp_path, top.name) == 0
    assert capsys.readouterr().out.count("a dummy at both ends") == 2


def test_dac_dummies_gone_fault_is_caught(root, tmp_path):
    folder = project_copy(root, tmp_path, "tests/faults/dac_dummies_gone.patch")
    subprocess.run([sys.executable, "-m", "eisberg.compile.strings", "--out", "build"], cwd=folder, check=True,
                   stdin=subprocess.DEVNULL)
    done = subprocess.run([sys.executable, "-m", "eisberg.checks.dummies", "build/gds", "res_string_5b"], cwd=folder,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 1
    assert "its left end segment is wired, so it has no dummy there" in done.stdout
