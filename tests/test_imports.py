"""The package's import order: a module imports only from its own line of the layout or the lines above it."""
import ast
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"

# The package's layout, top line first
LINES = ("tech", "model", "gds", "netlist", "spice", "primitives", "compile", "views", "checks", "benches", "reports",
         "cli")


class ImportProblem(Exception):
    """A module that cannot be read, or an import that the layout does not place."""


def line_of(module):
    """The index in LINES of a dotted module name under eisberg."""
    parts = module.split(".")
    if parts[0] != "eisberg" or len(parts) < 2:
        raise ImportProblem(f"{module} is not a module of eisberg")
    if parts[1] not in LINES:
        raise ImportProblem(f"{module} lies on no line of the layout")
    return LINES.index(parts[1])


def imported(path, package):
    """Every eisberg module that one file imports, with the line number of its import."""
    try:
        tree = ast.parse(path.read_text(), filename=str(path))
    except (SyntaxError, UnicodeDecodeError) as error:
        raise ImportProblem(f"{path}: cannot be read: {error}") from None
    found = []
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            found += [(alias.name, node.lineno) for alias in node.names if alias.name.startswith("eisberg.")]
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                base = ".".join(package.split(".")[:len(package.split(".")) - node.level + 1] + ([base] if base else []))
            if base == "eisberg":
                found += [(f"eisberg.{alias.name}", node.lineno) for alias in node.names]
            elif base.startswith("eisberg."):
                found.append((base, node.lineno))
    return found


def check(package_folder):
    """Every import of the package that points down the layout, as text; the package's own root is eisberg."""
    folder = Path(package_folder)
    files = sorted(folder.rglob("*.py"))
    if not files:
        raise ImportProblem(f"{folder}: no Python files")
    problems = []
    for path in files:
        relative = path.relative_to(folder.parent).with_suffix("")
        module = ".".join(relative.parts)
        if relative.name == "__init__":
            module = module.removesuffix(".__init__")
        if module == "eisberg":
            continue
        own = line_of(module)
        package = module if relative.name == "__init__" else module.rsplit(".", 1)[0]
        for name, number in imported(path, package):
            if line_of(name) > own:
                problems.append(f"{path.relative_to(folder.parent)}:{number}: {module} imports {name}, "
                                f"which lies below it")
    return problems


def test_package_imports_point_up():
    problems = check(ROOT / "eisberg")
    print(f"import order: {len(list((ROOT / 'eisberg').rglob('*.py')))} files read, {len(problems)} problems")
    assert problems == []


def planted(tmp_path, patch):
    """A copy of the package with one patch of tests/faults applied."""
    shutil.copytree(ROOT / "eisberg", tmp_path / "eisberg", ignore=shutil.ignore_patterns("__pycache__"))
    result = subprocess.run(["patch", "-p1", "-s", "-d", str(tmp_path), "-i", str(FAULTS / patch)], capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return tmp_path / "eisberg"


@pytest.mark.parametrize("patch,where", [("import_compile_benches.patch", "eisberg.compile.strings imports "
                                                                          "eisberg.benches"),
                                         ("import_benches_reports.patch", "eisberg.benches.leakage imports "
                                                                          "eisberg.reports.runs")])
def test_planted_import_down_the_layout_fails(tmp_path, patch, where):
    problems = check(planted(tmp_path, patch))
    print(f"{patch}: {problems}")
    assert len(problems) == 1 and where in problems[0]


def write(folder, name, text):
    path = folder / "eisberg" / name
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)


def test_relative_and_plain_imports_are_read(tmp_path):
    write(tmp_path, "__init__.py", "")
    write(tmp_path, "spice/__init__.py", "")
    write(tmp_path, "spice/readers.py", "from ..reports import runs\nimport eisberg.benches.leakage\n")
    write(tmp_path, "reports/__init__.py", "")
    write(tmp_path, "reports/runs.py", "from . import tables\nfrom eisberg import tech\n")
    problems = check(tmp_path / "eisberg")
    print(problems)
    assert [problem.split(": ", 1)[1] for problem in problems] == [
        "eisberg.spice.readers imports eisberg.reports, which lies below it",
        "eisberg.spice.readers imports eisberg.benches.leakage, which lies below it"]


@pytest.mark.parametrize("name,text,message", [("spice/readers.py", "def broken(:\n", "cannot be read"),
                                               ("extra/thing.py", "", "lies on no line of the layout"),
                                               ("spice/readers.py", "from eisberg.nowhere import x\n",
                                                "lies on no line of the layout")])
def test_garbled_module_or_unknown_line_fails(tmp_path, name, text, message):
    write(tmp_path, "__init__.py", "")
    write(tmp_path, name, text)
    with pytest.raises(ImportProblem, match=message):
        check(tmp_path / "eisberg")


def test_empty_package_fails(tmp_path):
    with pytest.raises(ImportProblem, match="no Python files"):
        check(tmp_path)
