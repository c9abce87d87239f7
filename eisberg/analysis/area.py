"""Bitcell footprint from the generated layout."""
import re
import sys
from pathlib import Path

import klayout.db as db

from eisberg.analysis.sweep import MeasureError


def footprint(gds_path, cell_name="sram_bitcell"):
    """The area of the cell's bounding box in um2.

    The bitcell draws nothing outside its frame and the rows place it at the frame's pitch, so its
    bounding box is the area that one bit takes in the array.
    """
    gds_path = Path(gds_path)
    if not gds_path.is_file():
        raise MeasureError(f"{gds_path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(gds_path))
    except RuntimeError as error:
        raise MeasureError(f"{gds_path}: not a readable GDS file ({error})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise MeasureError(f"{gds_path}: no cell named {cell_name}")
    box = cell.dbbox()
    if box.empty() or box.area() <= 0:
        raise MeasureError(f"{gds_path}: cell {cell_name} is empty")
    return box.width(), box.height()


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
    labelled bits in that netlist, then reads their cell from GDS_FOLDER/sram_bitcell.gds.
    """
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m eisberg.analysis.area GDS_FOLDER NETLIST", file=sys.stderr)
        return 2
    try:
        bits = labelled_bits(argv[1])
        width, height = footprint(Path(argv[0]) / "sram_bitcell.gds")
    except MeasureError as error:
        print(f"area: {error}", file=sys.stderr)
        return 1
    print(f"{len(bits)} labelled bits in {argv[1]}")
    print(f"bitcell {width:g} um by {height:g} um")
    print(f"bitcell_um2 = {width * height:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
