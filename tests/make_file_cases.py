"""Writes the file check's cases under tests/cases; its output is committed with it.

GDS cases are not committed: the tests write them into a scratch folder with gds_two_cells
and garbled_gds.

Run from the project's root: .venv/bin/python tests/make_file_cases.py
"""
from pathlib import Path

import klayout.db as db

HERE = Path(__file__).resolve().parent / "cases"
LIMIT = 50 * 1024


def spice(path, size, cells=1):
    """A SPICE file of the given cells, padded with comment lines to exactly size bytes."""
    body = "".join(f".subckt case{n} A B\nR{n} A B 1k\n.ends\n" for n in range(cells))
    head = "* file check case, written by tests/make_file_cases.py\n"
    pad = size - len(head) - len(body)
    lines = []
    while pad > 0:
        line = "*" + "x" * min(79, pad - 2) + "\n" if pad >= 2 else "\n"
        lines.append(line)
        pad -= len(line)
    text = head + "".join(lines) + body
    assert len(text) == size, (path, len(text), size)
    path.write_text(text)


def gds_two_cells(path):
    """A GDS file that defines two cells."""
    layout = db.Layout()
    top, other = layout.create_cell("case_top"), layout.create_cell("case_other")
    layer = layout.layer(68, 20)
    top.shapes(layer).insert(db.Box(0, 0, 1000, 1000))
    other.shapes(layer).insert(db.Box(0, 0, 500, 500))
    top.insert(db.CellInstArray(other.cell_index(), db.Trans(2000, 0)))
    layout.write(str(path))


def garbled_gds(path):
    """A file named .gds that holds no GDS stream."""
    path.write_bytes(b"this is not a GDS stream\n")


def main():
    spice(HERE / "files" / "one_cell_50kb.spice", LIMIT)
    spice(HERE / "bad" / "one_cell_51kb.spice", 51 * 1024)
    spice(HERE / "bad" / "one_cell_one_byte_over.spice", LIMIT + 1)
    spice(HERE / "bad" / "two_cells.spice", 400, cells=2)
    (HERE / "bad" / "unknown.txt").write_text("a file of no view type\n")
    print("file check cases written")


if __name__ == "__main__":
    main()
