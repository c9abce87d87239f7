"""File check: one cell a file, at most 50 KB."""
from eisberg import gds, netlist
from eisberg.checks import files
from eisberg.compile.array import compile_array
from eisberg.compile.runner import write_mag

import make_file_cases


def test_passes_one_cell_of_50_kb(root):
    path = root / "tests/cases/files/one_cell_50kb.spice"
    print(f"checking {path.name}, {path.stat().st_size} bytes")
    assert path.stat().st_size == files.LIMIT_BYTES
    assert files.check_file(path) == []


def test_fails_51_kb(root):
    path = root / "tests/cases/bad/one_cell_51kb.spice"
    problems = files.check_file(path)
    print(f"{path.name}: {problems}")
    assert len(problems) == 1 and "over the" in problems[0]


def test_fails_one_byte_past_the_limit(root):
    problems = files.check_file(root / "tests/cases/bad/one_cell_one_byte_over.spice")
    print(problems)
    assert problems and "51201 bytes" in problems[0]


def test_fails_two_cells(root, tmp_path):
    make_file_cases.gds_two_cells(tmp_path / "two_cells.gds")
    for path in (tmp_path / "two_cells.gds", root / "tests/cases/bad/two_cells.spice"):
        problems = files.check_file(path)
        print(f"{path.name}: {problems}")
        assert problems == ["2 cells, not one"]


def test_fails_garbled_and_unknown_files(root, tmp_path):
    make_file_cases.garbled_gds(tmp_path / "garbled.gds")
    for path, words in ((tmp_path / "garbled.gds", "not readable as GDS"),
                        (root / "tests/cases/bad/unknown.txt", "unknown view type")):
        problems = files.check_file(path)
        print(f"{path.name}: {problems}")
        assert problems and words in problems[0]


def test_fails_missing_path_and_empty_folder(tmp_path):
    print("checking a missing path and an empty folder")
    assert files.run([tmp_path / "nothing"]) == 1
    assert files.run([tmp_path]) == 1
    assert files.main([str(tmp_path / "nothing")]) == 1


def test_fails_a_folder_with_one_bad_file(root, tmp_path):
    (tmp_path / "good.spice").write_text(".subckt a x\n.ends\n")
    (tmp_path / "bad.spice").write_text(".subckt a x\n.ends\n.subckt b x\n.ends\n")
    assert files.run([tmp_path]) == 1


def test_cases_pass_but_the_bad_ones(root):
    print("checking tests/cases/files, then tests/cases/bad")
    assert files.main([str(root / "tests/cases/files")]) == 0
    assert files.main([str(root / "tests/cases/bad")]) == 1


def test_sram_32x32_passes(tmp_path):
    print("compiling sram_32x32, with its Magic views, and checking its files")
    top = compile_array(32, 32, 8)
    written = gds.write(top, tmp_path / "gds") + netlist.write(top, tmp_path / "spice")
    write_mag([top], tmp_path)
    written += sorted((tmp_path / "mag").glob("*.mag"))
    assert len(written) == 3 * (len(top.children()) + 1)
    largest = max(written, key=lambda path: path.stat().st_size)
    print(f"{len(written)} files, largest {largest.name} of {largest.stat().st_size} bytes")
    assert files.run([tmp_path]) == 0
