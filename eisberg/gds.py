"""GDS writer: one cell a file, children referenced by name as ghost cells."""
from pathlib import Path

import klayout.db as db

from eisberg.tech import LABELS, LAYERS, PINS

DBU = 0.001


def transform(instance):
    """The klayout transformation of a placed child."""
    width, height = instance.cell.width, instance.cell.height
    if instance.flip_x and instance.flip_y:
        return db.Trans(db.Trans.R180, instance.x + width, instance.y + height)
    if instance.flip_x:
        return db.Trans(db.Trans.M90, instance.x + width, instance.y)
    if instance.flip_y:
        return db.Trans(db.Trans.M0, instance.x, instance.y + height)
    return db.Trans(db.Trans.R0, instance.x, instance.y)


def layout_of(cell):
    """A klayout layout holding cell's own shapes and ghost cells for its children."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell(cell.name)

    # Draw own shapes
    for shape in cell.shapes:
        index = layout.layer(*LAYERS[shape.layer])
        top.shapes(index).insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))

    # Write labels, and a small pin shape under each port label
    for label in cell.labels:
        layer, purpose = LABELS[label.layer]
        top.shapes(layout.layer(layer, purpose)).insert(db.Text(label.text, db.Trans(label.x, label.y)))
        if label.pin and label.layer in PINS and label.layer.startswith("met"):
            pin = layout.layer(*PINS[label.layer])
            top.shapes(pin).insert(db.Box(label.x - 5, label.y - 5, label.x + 5, label.y + 5))

    # Reference children by name only
    ghosts = {child.name: layout.create_cell(child.name) for child in cell.placed_cells()}
    for ghost in ghosts.values():
        ghost.ghost_cell = True
    for instance in cell.instances:
        top.insert(db.CellInstArray(ghosts[instance.cell.name].cell_index(), transform(instance)))
    return layout


def write(cell, folder):
    """Write cell and every cell below it, each to folder/NAME.gds. Returns the paths."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for one in cell.children() + [cell]:
        path = folder / f"{one.name}.gds"
        layout_of(one).write(str(path))
        paths.append(path)
    return paths
