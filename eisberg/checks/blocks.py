"""A block's GDS files, read one cell a file as the GDS writer writes them."""
from pathlib import Path

import klayout.db as db

from eisberg.tech import LAYERS


class LayoutProblem(Exception):
    """A layout file that cannot be judged."""


def region(layout, cell, layer):
    """The merged shapes of one named layer of tech.LAYERS under cell, empty where the layout lacks it."""
    index = layout.find_layer(*LAYERS[layer])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()


def read_file(path, name=None):
    """A klayout layout read from one file. name, if given, must be a cell of the file with shapes or instances."""
    path = Path(path)
    if not path.is_file():
        raise LayoutProblem(f"{path}: no such file")
    if path.stat().st_size == 0:
        raise LayoutProblem(f"{path}: empty file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutProblem(f"{path}: not readable as a layout: {str(error).splitlines()[0]}") from None
    if name is not None:
        cell = layout.cell(name)
        if cell is None or cell.is_ghost_cell():
            raise LayoutProblem(f"{path}: no cell {name}")
        if cell.is_empty():
            raise LayoutProblem(f"{path}: cell {name} holds no shape and no instance")
    return layout


def block_files(folder, block):
    """{cell: (path, layout)} of the block and every cell below it, each read from folder/CELL.gds.

    A file names its children as ghost cells, whose own files are read in turn.
    """
    folder = Path(folder)
    found, waiting = {}, [block]
    while waiting:
        name = waiting.pop()
        if name in found:
            continue
        path = folder / f"{name}.gds"
        layout = read_file(path, name)
        first = next(iter(found.values()), (path, layout))
        if layout.dbu != first[1].dbu:
            raise LayoutProblem(f"{path}: database unit {layout.dbu:g} um, but {first[0]} has {first[1].dbu:g} um")
        found[name] = (path, layout)
        waiting += [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
    return found


def flat_layout(folder, block):
    """One klayout layout that holds the block with every child read into it."""
    files = block_files(folder, block)
    layout = db.Layout()
    for path, _ in files.values():
        layout.read(str(path))
    ghosts = [cell.name for cell in layout.each_cell() if cell.is_ghost_cell()]
    if ghosts:
        raise LayoutProblem(f"{folder}: cells {', '.join(sorted(ghosts))} of {block} stay unread")
    return layout


def print_outcome(check, block, problems, notes):
    """Print a check's problems and notes for one block and its verdict; return 1 when it fails."""
    for line in problems:
        print(f"FAIL {block}: {line}")
    for line in notes:
        print(f"ok   {block}: {line}")
    print(f"{check}: {block}, {'fails' if problems else 'passes'}")
    return 1 if problems else 0
