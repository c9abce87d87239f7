"""Committed Liberty libraries: the commit that their header names, held to the checked-out design, and the fault."""
import shutil
import subprocess

import pytest

from eisberg.reports import liberty_commit
from eisberg.spice.readers import MeasureError
from eisberg.views import liberty

HEADER = "/* tt_27_1v80: the arrays and dac_5b, written by python3 -m eisberg.views.liberty write, which make lib runs */\n"


def _git(folder, *arguments):
    result = subprocess.run(["git", *arguments], cwd=folder, capture_output=True, text=True, check=True)
    return result.stdout.strip()


def _library(commit, value=50.0):
    return (HEADER + f"/* Runs: make lib on commit {commit} */\nlibrary (eisberg_tt_27_1v80) {{\n"
            f"  cell (sram_16x16) {{\n    area : 1.0;\n    cell_leakage_power : {value:g};\n"
            f"    leakage_power () {{\n      value : {value:g};\n    }}\n  }}\n}}\n")


@pytest.fixture
def project(tmp_path):
    """A small repository with a design file, a document and a report, its first commit the libraries' runs."""
    folder = tmp_path / "project"
    (folder / "eisberg" / "benches").mkdir(parents=True)
    (folder / "eisberg" / "reports").mkdir(parents=True)
    (folder / "doc").mkdir()
    (folder / "eisberg" / "benches" / "bench.py").write_text("STEP = 1\n")
    (folder / "eisberg" / "reports" / "table.py").write_text("WIDTH = 1\n")
    (folder / "doc" / "guide.rst").write_text("Guide\n")
    _git(folder, "init", "-q")
    _git(folder, "config", "user.email", "ci@example.invalid")
    _git(folder, "config", "user.name", "ci")
    _git(folder, "add", ".")
    _git(folder, "commit", "-q", "-m", "design")
    return folder


def _land(folder, commit):
    """Commit the libraries of the runs on commit, as make lib writes them."""
    path = folder / liberty.FOLDER / "tt_27_1v80" / liberty.LIBRARY
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(_library(commit))
    _git(folder, "add", ".")
    _git(folder, "commit", "-q", "-m", "libraries")
    return [path]


def _commit(folder, path, text):
    (folder / path).write_text(text)
    _git(folder, "commit", "-q", "-am", f"change {path}")


def test_libraries_of_the_same_design_pass(project):
    print("liberty: libraries landed on the commit after their runs, then a document and a report changed")
    paths = _land(project, _git(project, "rev-parse", "--short", "HEAD"))
    assert liberty_commit.fresh_problems(paths, project) == []
    _commit(project, "doc/guide.rst", "Guide, second edition\n")
    _commit(project, "eisberg/reports/table.py", "WIDTH = 2\n")
    assert liberty_commit.fresh_problems(paths, project) == []


def test_libraries_of_another_design_fail(project):
    print("liberty: a bench changed after the libraries' runs must fail")
    paths = _land(project, _git(project, "rev-parse", "--short", "HEAD"))
    _commit(project, "eisberg/benches/bench.py", "STEP = 2\n")
    problems = liberty_commit.fresh_problems(paths, project)
    print(problems)
    assert problems and "another design: eisberg/benches/bench.py" in problems[0]


def test_local_change_of_the_design_fails(project):
    print("liberty: an uncommitted bench change is another design too")
    paths = _land(project, _git(project, "rev-parse", "--short", "HEAD"))
    (project / "eisberg" / "benches" / "bench.py").write_text("STEP = 3\n")
    assert "another design" in liberty_commit.fresh_problems(paths, project)[0]


def test_libraries_of_a_commit_that_is_no_ancestor_fail(project):
    print("liberty: runs on a side branch, whose design equals HEAD's, are no ancestor and must fail")
    base = _git(project, "rev-parse", "HEAD")
    _git(project, "checkout", "-q", "-b", "side")
    _commit(project, "doc/guide.rst", "Side guide\n")
    side = _git(project, "rev-parse", "--short", "HEAD")
    _git(project, "checkout", "-q", base)
    paths = _land(project, side)
    problems = liberty_commit.fresh_problems(paths, project)
    print(problems)
    assert problems == [f"the libraries' commit {side} is no ancestor of HEAD"]


def test_libraries_of_two_commits_fail(project):
    first = _git(project, "rev-parse", "--short", "HEAD")
    paths = _land(project, first)
    other = paths[0].parent.parent / "ff_125_1v98" / liberty.LIBRARY
    other.parent.mkdir()
    other.write_text(_library(_git(project, "rev-parse", "--short", "HEAD")))
    assert "name 2 commits" in liberty_commit.fresh_problems([*paths, other], project)[0]


@pytest.mark.parametrize("text, says", [
    (HEADER + "library (x) {\n}\n", "0 header lines"),
    (_library("0123abc").replace("on commit 0123abc", "on commit xyz"), "0 header lines"),
    (_library("0123abc").replace("0123abc", "0123abc with local changes"), "with local changes"),
    (_library("0123abc").replace("/* Runs", "/* Runs: make lib on commit 4567def */\n/* Runs"), "2 header lines"),
])
def test_missing_or_garbled_header_fails(tmp_path, text, says):
    path = tmp_path / "eisberg.lib"
    path.write_text(text)
    with pytest.raises(MeasureError, match=says):
        liberty_commit.library_commit(path)


def test_missing_library_fails(project):
    with pytest.raises(MeasureError, match="no such file"):
        liberty_commit.fresh_problems([project / liberty.FOLDER / "tt_27_1v80" / liberty.LIBRARY], project)


def test_unknown_commit_fails(project):
    paths = _land(project, "0123abc")
    with pytest.raises(MeasureError, match="cannot place commit 0123abc"):
        liberty_commit.fresh_problems(paths, project)


def test_make_lib_refuses_local_changes_and_a_sign_off_run_of_another_design(project, tmp_path):
    print("liberty: make lib runs on a clean tree after a sign-off run of the same design only")
    commit_file = tmp_path / "sram.commit"
    commit_file.write_text(_git(project, "rev-parse", "--short", "HEAD") + "\n")
    assert liberty_commit.ready_problems(commit_file, project) == []

    # Allow the libraries themselves and a later report, refuse a local design change
    _land(project, "0123abc")
    (project / liberty.FOLDER / "tt_27_1v80" / liberty.LIBRARY).write_text(_library("4567def"))
    _commit(project, "eisberg/reports/table.py", "WIDTH = 3\n")
    assert liberty_commit.ready_problems(commit_file, project) == []
    (project / "eisberg" / "benches" / "bench.py").write_text("STEP = 4\n")
    assert "a local change outside views/liberty" in liberty_commit.ready_problems(commit_file, project)[0]

    # Refuse a sign-off run of another design, of local changes, or none
    _git(project, "commit", "-q", "-am", "bench")
    problems = liberty_commit.ready_problems(commit_file, project)
    assert len(problems) == 1 and "is another design: eisberg/benches/bench.py" in problems[0]
    commit_file.write_text(_git(project, "rev-parse", "--short", "HEAD") + " with local changes\n")
    assert "is no commit of a clean tree" in liberty_commit.ready_problems(commit_file, project)[0]
    commit_file.unlink()
    assert "no such file" in liberty_commit.ready_problems(commit_file, project)[0]


def test_fault_patch_writes_the_tt_leakage_into_the_ff_library(tmp_path):
    print("liberty: the fault's patch applies to a copy and gives the ff library the tt leakage")
    folder = tmp_path / "copy"
    for corner, value in (("ff_125_1v98", 800.0), ("tt_125_1v98", 95.5)):
        path = folder / liberty.FOLDER / corner / liberty.LIBRARY
        path.parent.mkdir(parents=True)
        path.write_text(_library("0123abc", value))
    patch = liberty.fault_patch(folder / liberty.FOLDER)
    assert patch.startswith("Deliberate test bug:")
    patch = patch.replace(f"{folder}/", "")
    (folder / "fault.patch").write_text(patch)
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed")
    subprocess.run(["patch", "-p1", "-i", "fault.patch"], cwd=folder, check=True, capture_output=True)
    changed = folder / liberty.FOLDER / "ff_125_1v98" / liberty.LIBRARY
    assert liberty.read_leakage(changed, "sram_16x16") == 95.5
    assert "cell_leakage_power : 95.5;" in changed.read_text()


def test_fault_patch_of_a_library_without_the_cell_fails(tmp_path):
    for corner in ("ff_125_1v98", "tt_125_1v98"):
        path = tmp_path / corner / liberty.LIBRARY
        path.parent.mkdir(parents=True)
        path.write_text(_library("0123abc").replace("sram_16x16", "sram_8x8"))
    with pytest.raises(MeasureError, match="no leakage of sram_16x16"):
        liberty.fault_patch(tmp_path)
