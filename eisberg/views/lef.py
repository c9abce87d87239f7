"""LEF abstracts of the blocks and tiles, written from the placement model."""
import re
from pathlib import Path

import klayout.db as db

from eisberg.gds import DBU, transform
from eisberg.tech import RULES

# LEF names of the routing layers, and the layers that an abstract covers
LEF_LAYERS = {"li": "li1", "met1": "met1", "met2": "met2", "met3": "met3", "met4": "met4"}
OBSTRUCTED = ("li", "met1", "met2", "met3")
SPACING = {"li": RULES["li_space"], "met1": RULES["met1_space"], "met2": RULES["met2_space"],
           "met3": RULES["met3_space"], "met4": RULES["met3_space"]}

# Conductors and the cuts that join them. Source and drain are diffusion outside the gates, and a
# resistor's body is no conductor.
CONDUCTORS = ("poly", "tap", "sd", "li", "met1", "met2", "met3", "met4")
CUTS = (("licon", ("poly", "tap", "sd", "li")), ("mcon", ("li", "met1")), ("via", ("met1", "met2")),
        ("via2", ("met2", "met3")), ("via3", ("met3", "met4")))

# Gaps closed in the obstructions, tried in turn until the file is small enough
CLOSINGS = (0, 500, 1000, 2000, 5000, 10000)
MAX_BYTES = 50_000

# Direction and use of each port, by the cell's kind and the port's name
SUPPLIES = {"VDD": "POWER", "VNW": "POWER", "VSS": "GROUND", "VPW": "GROUND", "VNEG": "GROUND",
            "VSUB": "GROUND"}
ROLES = (
    (r"sram_\d+x\d+", r"WL\d+", "INPUT", "SIGNAL"),
    (r"sram_\d+x\d+", r"BLB?\d+", "INOUT", "SIGNAL"),
    (r"dac_\d+b", r"B\d+", "INPUT", "SIGNAL"),
    (r"dac_\d+b", r"OUT", "OUTPUT", "SIGNAL"),
    (r"res_string_\d+b", r"VLO|VHI", "INPUT", "SIGNAL"),
    (r"res_string_\d+b", r"T\d+", "OUTPUT", "SIGNAL"),
    (r"pair_nfet", r"D1|D2|S", "INOUT", "SIGNAL"),
    (r"pair_nfet", r"G1|G2", "INPUT", "SIGNAL"),
    (r"pair_nfet|mirror_nfet", r"B", "INOUT", "GROUND"),
    (r"mirror_nfet", r"S", "INOUT", "GROUND"),
    (r"mirror_pfet", r"S|B", "INOUT", "POWER"),
    (r"mirror_[np]fet", r"IN", "INPUT", "SIGNAL"),
    (r"mirror_[np]fet", r"OUT", "OUTPUT", "SIGNAL"),
    (r"diode_pnp", r"E", "INOUT", "SIGNAL"),
)


class AbstractError(Exception):
    """A cell whose abstract cannot be written."""


def role(cell_name, port):
    """(direction, use) of one port of a cell."""
    for cells, ports, direction, use in ROLES:
        if re.fullmatch(cells, cell_name) and re.fullmatch(ports, port):
            return direction, use
    if port in SUPPLIES:
        return "INOUT", SUPPLIES[port]
    raise AbstractError(f"{cell_name}: no direction is known for port {port}")


def flat_shapes(cell):
    """{layer: Region} of every shape under cell, in its own coordinates."""
    own = {}
    for shape in cell.shapes:
        own.setdefault(shape.layer, db.Region()).insert(db.Box(shape.x0, shape.y0, shape.x1, shape.y1))
    cache = {}
    for instance in cell.instances:
        if instance.cell.name not in cache:
            cache[instance.cell.name] = flat_shapes(instance.cell)
        trans = transform(instance)
        for layer, region in cache[instance.cell.name].items():
            own.setdefault(layer, db.Region()).insert(region.transformed(trans))
    return {layer: region.merged() for layer, region in own.items()}


def _nets(shapes):
    """A LayoutToNetlist of the flat shapes, and its layer of each conductor."""
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("flat")
    sources = dict(shapes)
    sources["sd"] = shapes.get("diff", db.Region()) - shapes.get("poly", db.Region())
    sources["poly"] = shapes.get("poly", db.Region()) - shapes.get("polyres", db.Region())
    indexes = {}
    for number, layer in enumerate(CONDUCTORS + tuple(cut for cut, _ in CUTS)):
        indexes[layer] = layout.layer(1000 + number, 0)
        top.shapes(indexes[layer]).insert(sources.get(layer, db.Region()))
    extraction = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    layers = {name: extraction.make_layer(index, name) for name, index in indexes.items()}
    for name in CONDUCTORS:
        extraction.connect(layers[name])
    for cut, joined in CUTS:
        extraction.connect(layers[cut])
        for name in joined:
            extraction.connect(layers[cut], layers[name])
    extraction.extract_netlist()
    return extraction, layers


def _rects(region):
    """Rectangles that tile a Manhattan region."""
    rects = []
    for polygon in region.merged().each():
        for piece in polygon.decompose_trapezoids(db.Polygon.TD_htrapezoids):
            if not piece.is_box():
                raise AbstractError(f"a shape at {piece.bbox()} is not Manhattan")
            rects.append(piece.bbox())
    return sorted(rects, key=lambda box: (box.bottom, box.left, box.top, box.right))


def _um(nm):
    return f"{nm * DBU:.3f}"


def _rect_lines(rects, indent):
    return [f"{indent}RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;" for box in rects]


def pins(cell, shapes):
    """{port: (layer, Region)} of every port: all shapes of its net on the top layer where it has a pin label."""
    extraction, layers = _nets(shapes)
    order = list(LEF_LAYERS)
    found = {}
    for port in cell.ports:
        labels = [label for label in cell.labels
                  if label.pin and label.text == port and label.layer in LEF_LAYERS]
        if not labels:
            raise AbstractError(f"{cell.name}: port {port} has no pin label on a routing layer")
        layer = max((label.layer for label in labels), key=order.index)

        # Gather the net of each label on that layer
        region = db.Region()
        for label in labels:
            if label.layer != layer:
                continue
            net = extraction.probe_net(layers[layer], db.DPoint(label.x * DBU, label.y * DBU))
            if net is None:
                raise AbstractError(f"{cell.name}: label {port} on {layer} lies on no shape")
            region += extraction.shapes_of_net(net, layers[layer], True)
        found[port] = (layer, region.merged())
    return found


def obstructions(shapes, pin_shapes, closing):
    """{layer: Region} covering every shape of OBSTRUCTED that no pin holds, with gaps up to 2 closing closed.

    The closed region keeps half a spacing away from the pins. The shapes themselves are always kept.
    """
    found = {}
    for layer in OBSTRUCTED:
        pinned = db.Region()
        for pin_layer, region in pin_shapes.values():
            if pin_layer == layer:
                pinned += region
        others = shapes.get(layer, db.Region()) - pinned
        if others.is_empty():
            continue
        closed = others.sized(closing).sized(-closing) if closing else others
        closed -= pinned.sized(SPACING[layer] // 2)
        found[layer] = (closed + others).merged()
    return found


def text(cell, closing=None):
    """The LEF of one cell. With closing None, the least closing of CLOSINGS that keeps it under MAX_BYTES."""
    shapes = flat_shapes(cell)
    if not cell.ports:
        raise AbstractError(f"{cell.name}: a cell with no ports has no abstract")
    pin_shapes = pins(cell, shapes)
    for closing_nm in (CLOSINGS if closing is None else (closing,)):
        written = _text(cell, shapes, pin_shapes, obstructions(shapes, pin_shapes, closing_nm), closing_nm)
        if len(written.encode()) <= MAX_BYTES:
            return written
    raise AbstractError(f"{cell.name}: the abstract passes {MAX_BYTES} bytes at every closing of {CLOSINGS} nm")


def _text(cell, shapes, pin_shapes, obstructed, closing):
    """The LEF text in the layout's own coordinates. The origin moves the placement point to the lower
    left corner of the cell's boundary and every drawn shape."""
    bounds = db.Box(0, 0, cell.width, cell.height)
    for region in shapes.values():
        bounds += region.bbox()
    lines = [f"# {cell.name}, written by eisberg.views.lef from the placement model",
             f"# Obstructions close gaps up to {2 * closing / 1000:g} um between shapes of other nets",
             "VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "UNITS", "  DATABASE MICRONS 1000 ;",
             "END UNITS", "", f"MACRO {cell.name}", "  CLASS BLOCK ;", f"  FOREIGN {cell.name} 0.000 0.000 ;",
             f"  ORIGIN {_um(-bounds.left)} {_um(-bounds.bottom)} ;",
             f"  SIZE {_um(bounds.width())} BY {_um(bounds.height())} ;"]

    # Write one pin a port, in the subcircuit's order
    for port in cell.ports:
        layer, region = pin_shapes[port]
        direction, use = role(cell.name, port)
        lines += [f"  PIN {port}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT",
                  f"      LAYER {LEF_LAYERS[layer]} ;"]
        lines += _rect_lines(_rects(region), "        ")
        lines += ["    END", f"  END {port}"]

    # Cover every other shape
    lines.append("  OBS")
    for layer in OBSTRUCTED:
        if layer in obstructed:
            lines.append(f"    LAYER {LEF_LAYERS[layer]} ;")
            lines += _rect_lines(_rects(obstructed[layer]), "      ")
    lines += ["  END", f"END {cell.name}", "", "END LIBRARY"]
    return "\n".join(lines) + "\n"


def write(cell, folder):
    """Write folder/NAME.lef for cell. Returns the path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{cell.name}.lef"
    path.write_text(text(cell))
    return path
