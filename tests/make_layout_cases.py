"""Writes the grid and same-layout checks' cases under tests/cases/layout; its output is committed with it.

The cases are KLayout's GDS2 text, which klayout.db reads as it reads GDS. The tests turn each
into a GDS file in a scratch folder before they run a check on it.

Run from the project's root: .venv/bin/python tests/make_layout_cases.py
"""
from pathlib import Path

HERE = Path(__file__).resolve().parent / "cases" / "layout"
HEAD = "# Layout check case, written by tests/make_layout_cases.py\nHEADER 600\nBGNLIB\nLIBNAME LIB\nUNITS 0.001 1e-09\n\n"
SQUARE = [(0, 0), (0, 500), (500, 500), (500, 0)]
POLY = [(100, -200), (100, 700), (250, 700), (250, -200)]


def boundary(layer, datatype, points):
    xy = "\n".join(f"{x}: {y}" for x, y in points + [points[0]])
    return f"BOUNDARY\nLAYER {layer}\nDATATYPE {datatype}\nXY {xy}\nENDEL\n"


def structure(name, body):
    return f"BGNSTR\nSTRNAME {name}\n\n{body}ENDSTR\n"


def reference(name, x, y):
    return f"SREF\nSNAME {name}\nXY {x}: {y}\nENDEL\n"


def string_row(name, wired):
    """A row of resistor segments: poly, body marker and li at both ends, an mcon on the ends of each wired one."""
    body = ""
    for index, is_wired in enumerate(wired):
        x = index * 830
        body += boundary(66, 20, [(x, 0), (x, 3000), (x + 350, 3000), (x + 350, 0)])
        body += boundary(66, 13, [(x, 1000), (x, 2000), (x + 350, 2000), (x + 350, 1000)])
        for y in (0, 2500):
            body += boundary(67, 20, [(x, y), (x, y + 500), (x + 350, y + 500), (x + 350, y)])
            if is_wired:
                body += boundary(67, 44, [(x + 90, y + 165), (x + 90, y + 335), (x + 260, y + 335), (x + 260, y + 165)])
    return structure(name, body)


CASES = {
    # One square on met1, on the grid and with one vertex 1 nm off
    "grid_on": structure("grid_on", boundary(68, 20, SQUARE)),
    "grid_vertex_off": structure("grid_vertex_off", boundary(68, 20, [(0, 0), (0, 500), (501, 500), (500, 0)])),

    # The square placed as a child on the grid and 1 nm off
    "grid_instance_on": structure("grid_child", boundary(68, 20, SQUARE)) + "\n"
                        + structure("grid_instance_on", reference("grid_child", 1000, 1005)),
    "grid_instance_off": structure("grid_child", boundary(68, 20, SQUARE)) + "\n"
                         + structure("grid_instance_off", reference("grid_child", 1000, 1001)),

    # A square on met1 and a poly bar, and the same with the square moved 5 nm
    "same_square": structure("same", boundary(68, 20, SQUARE) + boundary(66, 20, POLY)),
    "same_square_moved": structure("same", boundary(68, 20, [(x + 5, y) for x, y in SQUARE]) + boundary(66, 20, POLY)),

    # A row of a resistor string with its dummies, and without its left or its right one
    "dummies_both": string_row("dummies_both", [False, True, True, False]),
    "dummies_no_left": string_row("dummies_no_left", [True, True, True, False]),
    "dummies_no_right": string_row("dummies_no_right", [False, True, True, True]),
}


def main():
    HERE.mkdir(parents=True, exist_ok=True)
    for name, body in CASES.items():
        path = HERE / f"{name}.txt"
        path.write_text(HEAD + body + "ENDLIB\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
