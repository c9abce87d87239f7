"""Bitcell footprint from the generated layout."""
import re
import sys
from pathlib import Path

import klayout.db as db

from eisberg.spice.readers import MeasureError


def _read(gds_path):
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise MeasureError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise MeasureError(f"{gds_path}: not a readable GDS file ({error})") from None
    return layout


def _placements(gds_path, cell_name, prefixes, axis):
    """(child name, displacement along axis, mirrored) of each child whose name starts with a prefix."""
    layout = _read(gds_path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError(f"{gds_path}: no cell named {cell_name}")
    found = []
    for instance in cell.each_inst():
        name = layout.cell(instance.cell_index).name
        if name.startswith(prefixes):
            trans = instance.trans
            found.append((name, trans.disp.x if axis == "x" else trans.disp.y, trans.is_mirror()))
    return found


def _pitch(placements, where):
    """The pitch of abutting mirrored pairs: an upright child at d and the mirrored one after it.

    A child mirrored across the axis is placed at its far edge, so the two span d to d + 2 pitch.
    Where a mirrored child ends at the displacement at which an upright one starts, the mirrored
    one comes first.
    """
    placements = sorted(placements, key=lambda placement: (placement[1], not placement[2]))
    pitches = {(after[1] - before[1]) / 2 for before, after in zip(placements, placements[1:])
               if not before[2] and after[2]}
    if not pitches:
        raise MeasureError(f"{where}: no upright child followed by a mirrored one")
    if len(pitches) > 1 or min(pitches) <= 0:
        raise MeasureError(f"{where}: mirrored pairs at unequal pitches {sorted(pitches)} nm")
    return pitches.pop()


def footprint(gds_folder, array):
    """Width and height in um of the area that one bit takes in the array.

    The bitcell's shapes reach past its frame around the shared contacts, so its bounding box is
    not its footprint. The pitch at which the array places the rows and a row places the bitcells
    is.
    """
    gds_folder = Path(gds_folder)
    rows = _placements(gds_folder / f"{array}.gds", array, ("sram_activerow", "sram_dummyrow"), "y")
    height = _pitch(rows, f"{array} rows")
    active = next((name for name, _y, _mirrored in rows if name.startswith("sram_activerow")), None)
    if active is None:
        raise MeasureError(f"{array}: no active row")
    bits = _placements(gds_folder / f"{active}.gds", active, ("sram_bitcell",), "x")
    width = _pitch(bits, f"{active} bitcells")
    return width / 1000, height / 1000


def labelled_bits(netlist_path):
    """The (row, column) of every bit whose Q and QB labels name nets of an extracted netlist."""
    netlist_path = Path(netlist_path)
    if not netlist_path.is_file():
        raise MeasureError(f"{netlist_path}: no such file")
    found = re.findall(r"\bxrow(\d+)_xbit(\d+)_(qb?)\b", netlist_path.read_text(), re.IGNORECASE)
    nodes = {(int(row), int(column), node.lower()) for row, column, node in found}
    bits = sorted({(row, column) for row, column, node in nodes if node == "q" and (row, column, "qb") in nodes})
    if not bits:
        raise MeasureError(f"{netlist_path}: no bit has both its Q and QB labels")
    return bits


def main(argv=None):
    """Print the footprint of the bitcell that the extracted block's labelled bits use.

    signoff runs a command bench on the block's extracted netlist, so the bench first finds the
    labelled bits in that netlist, then reads their placements from GDS_FOLDER.
    """
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 3:
        print("usage: python3 -m eisberg.benches.area GDS_FOLDER ARRAY NETLIST", file=sys.stderr)
        return 2
    try:
        bits = labelled_bits(argv[2])
        width, height = footprint(argv[0], argv[1])
    except MeasureError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"{len(bits)} labelled bits in {argv[2]}")
    print(f"bitcell pitch {width:g} um by {height:g} um")
    print(f"bitcell_um2 = {width * height:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
