"""Same-layout check: a block's GDS files equal the GDS that Magic writes back from its views."""
import argparse
import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db

from eisberg.checks.blocks import LayoutProblem, flat_layout, read_file

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "mag2gds.tcl"
MAGICRC = "sky130A/libs.tech/magic/sky130A.magicrc"


def write_back(mag_folder, block, out_folder):
    """Write the block's .mag, with every cell below it, as out_folder/BLOCK.gds. Returns the path."""
    mag_folder, out_folder = Path(mag_folder).resolve(), Path(out_folder).resolve()
    rc = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGICRC
    for needed in (SCRIPT, rc, mag_folder / f"{block}.mag"):
        if not needed.is_file():
            raise LayoutProblem(f"{needed}: no such file")
    out_folder.mkdir(parents=True, exist_ok=True)
    path = out_folder / f"{block}.gds"
    path.unlink(missing_ok=True)
    environment = dict(os.environ, CELL=block, MAG_DIR=str(mag_folder), GDS_OUT=str(path))
    try:
        result = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rc), str(SCRIPT)], env=environment,
                                capture_output=True, text=True, stdin=subprocess.DEVNULL, cwd=out_folder)
    except FileNotFoundError:
        raise LayoutProblem("magic is not on PATH") from None
    if "MAG2GDS DONE" not in result.stdout or "Error" in result.stdout or not path.is_file():
        raise LayoutProblem(f"magic did not write {path}:\n{result.stdout[-1500:]}{result.stderr[-1500:]}")
    return path


def layer_regions(layout, top):
    """{(layer, datatype): merged region} of the flattened top cell, in nm; labels are left out."""
    cell = layout.cell(top)
    if cell is None:
        raise LayoutProblem(f"no cell {top}")
    scale = db.ICplxTrans(layout.dbu / 0.001)
    regions = {}
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        region = db.Region(cell.begin_shapes_rec(index)).merged().transformed(scale)
        if not region.is_empty():
            regions[(info.layer, info.datatype)] = region
    return regions


def differences(drawn, written):
    """(layer, area in um2, place) of every difference between two {layer: region} maps, by layer."""
    found = []
    for key in sorted(set(drawn) | set(written)):
        xor = drawn.get(key, db.Region()) ^ written.get(key, db.Region())
        if xor.is_empty():
            continue
        box = xor.bbox()
        place = f"({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) to ({box.right / 1000:.3f}, {box.top / 1000:.3f}) um"
        found.append((f"{key[0]}/{key[1]}", xor.area() / 1e6, place))
    return found


def compare(gds_folder, block, written):
    """Differences between the block's GDS files and one written GDS file that holds the block."""
    drawn = layer_regions(flat_layout(gds_folder, block), block)
    if not drawn:
        raise LayoutProblem(f"{gds_folder}: {block} has no shape")
    return differences(drawn, layer_regions(read_file(written, block), block))


def check_block(gds_folder, mag_folder, out_folder, block):
    """Print each difference of one block and return their count; a check that cannot run counts as one."""
    try:
        written = write_back(mag_folder, block, out_folder)
        found = compare(gds_folder, block, written)
    except LayoutProblem as error:
        print(f"FAIL {block}: {error}")
        return 1
    for layer, area, place in found:
        print(f"FAIL {block}: layer {layer} differs by {area:.4f} um2 within {place}")
    print(f"same-layout check: {block}, {len(found)} layers differ between {gds_folder} and {written}")
    return len(found)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="eisberg.checks.same_layout", description=__doc__)
    parser.add_argument("--gds", required=True, help="folder of the project's GDS files, one cell a file")
    parser.add_argument("--mag", required=True, help="folder of Magic's views")
    parser.add_argument("--out", required=True, help="folder for the GDS files that Magic writes back")
    parser.add_argument("blocks", nargs="+", help="top cells to compare")
    args = parser.parse_args(argv)
    failed = sum(check_block(args.gds, args.mag, args.out, block) for block in args.blocks)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
