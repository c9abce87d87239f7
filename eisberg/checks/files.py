"""File check: each view file holds one cell and is at most 50 KB.

Reads GDS, Magic and SPICE files. Any other file, an unreadable file or a missing path fails.
"""
import argparse
import re
import sys
from pathlib import Path

LIMIT_BYTES = 50 * 1024
SUFFIXES = (".gds", ".mag", ".spice")


class FileProblem(Exception):
    """A file that cannot be judged."""


def count_cells(path):
    """Cells defined in one view file."""
    suffix = path.suffix.lower()
    if suffix == ".gds":
        import klayout.db as db
        layout = db.Layout()
        try:
            layout.read(str(path))
        except RuntimeError as error:
            raise FileProblem(f"not readable as GDS: {str(error).splitlines()[0]}") from None
        return sum(1 for cell in layout.each_cell() if not cell.is_ghost_cell())
    text = path.read_text(errors="replace")
    if suffix == ".mag":
        if not re.match(r"magic\s*\ntech \S+", text):
            raise FileProblem("not a Magic cell: it lacks the 'magic' and 'tech' lines")
        return 1
    if suffix == ".spice":
        opened = len(re.findall(r"^\s*\.subckt\s", text, re.M | re.I))
        closed = len(re.findall(r"^\s*\.ends\b", text, re.M | re.I))
        if opened != closed:
            raise FileProblem(f"{opened} .subckt lines but {closed} .ends lines")
        return opened
    raise FileProblem(f"unknown view type '{suffix}'; the check reads {', '.join(SUFFIXES)}")


def check_file(path):
    """Problems of one file, empty when it passes."""
    problems = []
    size = path.stat().st_size
    if size > LIMIT_BYTES:
        problems.append(f"{size} bytes, over the {LIMIT_BYTES} byte limit")
    try:
        cells = count_cells(path)
    except FileProblem as error:
        problems.append(str(error))
    else:
        if cells != 1:
            problems.append(f"{cells} cells, not one")
    return problems


def files_under(paths, skip=()):
    """Every file under the given paths; a missing path is a problem."""
    found, missing = [], []
    for root in map(Path, paths):
        if not root.exists():
            missing.append(root)
        elif root.is_file():
            found.append(root)
        else:
            found.extend(path for path in sorted(root.rglob("*"))
                         if path.is_file() and not any(part in skip for part in path.relative_to(root).parts))
    return found, missing


def run(paths, skip=()):
    """Check every file; print one line each and return the number that failed."""
    files, missing = files_under(paths, skip)
    failed = len(missing)
    for root in missing:
        print(f"FAIL {root}: missing")
    if not files and not missing:
        print("FAIL no file to check")
        return 1
    for path in files:
        problems = check_file(path)
        failed += bool(problems)
        print(f"{'FAIL' if problems else 'ok  '} {path}" + (f": {'; '.join(problems)}" if problems else ""))
    print(f"file check: {len(files) + len(missing) - failed} of {len(files) + len(missing)} files pass")
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("paths", nargs="+", help="files or folders")
    parser.add_argument("--skip", action="append", default=[], help="a folder name not to enter")
    args = parser.parse_args(argv)
    return 1 if run(args.paths, args.skip) else 0


if __name__ == "__main__":
    sys.exit(main())
