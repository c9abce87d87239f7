"""The Makefile runs Python from the project's environment."""
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SHOW = ("show-python: ; @$(PYTHON) -c 'import sys, klayout.db; print(sys.prefix); print(klayout.db.__file__)'"
        " && command -v python3")


def test_makefile_python_is_the_project_environment():
    # Run the Makefile's Python and PATH without the caller's environment
    environment = {"PATH": "/usr/local/bin:/usr/bin:/bin", "HOME": os.environ.get("HOME", "/tmp")}
    done = subprocess.run(["make", "-s", "--no-print-directory", "--eval", SHOW, "show-python"],
                          cwd=ROOT, env=environment, capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0, done.stderr
    prefix, klayout_module, python3 = done.stdout.split()
    venv = ROOT / ".venv"
    assert Path(prefix).resolve() == venv.resolve()
    assert Path(klayout_module).resolve().is_relative_to(venv.resolve())

    # Check that signoff's bench scripts, which call python3, find the same environment
    assert Path(python3).parent == venv / "bin"


def test_tests_run_from_the_project_environment():
    print(f"pytest runs {sys.executable} with prefix {sys.prefix}")
    assert Path(sys.prefix).resolve() == (ROOT / ".venv").resolve()
