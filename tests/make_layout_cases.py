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
}


def main():
    HERE.mkdir(parents=True, exist_ok=True)
    for name, body in CASES.items():
        path = HERE / f"{name}.txt"
        path.write_text(HEAD + body + "ENDLIB\n")
        print(f"wrote {path}")


if __name__ == "__main__":
    main()
