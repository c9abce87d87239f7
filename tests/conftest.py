"""Shared fixtures: the project's root, and a copy of the sources with a fault applied."""
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))


@pytest.fixture(scope="session")
def root():
    return ROOT


def project_copy(root, folder, patch=None):
    """The sources that build a block, copied to folder, with a fault patch applied if given."""
    for name in ("eisberg", "scripts"):
        shutil.copytree(root / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    (folder / "signoff").mkdir()
    shutil.copy(root / "signoff" / "sram.limits.toml", folder / "signoff")
    if patch:
        print(f"applying {patch}")
        subprocess.run(["patch", "-p1", "--batch", "-i", str(root / patch)], cwd=folder, check=True,
                       stdin=subprocess.DEVNULL)
    return folder
