"""Analog tiles: the guard ring, a common-centroid nfet pair and interleaved nfet and pfet mirrors."""
from eisberg.model import Box, Cell, Label
from eisberg.primitives.hv import (CONTACT_ROW, END_ROW, HALF_LICON, HALF_MCON, contact_row, gate, poly_contact,
                                   square, stack, strip)
from eisberg.tech import MIN_LENGTH, MIN_WIDTH, NFET, PFET, RULES as R


class InputError(ValueError):
    """A tile input outside its accepted range."""


RING_WIDTH = 410
RING_RANGE = (1000, 100000)
CONTACT_STEP = 1000

# The tiles' own least finger width: three met1 lines, 0.23 um each with 0.14 um between, run over the diffusion
LEAST_FINGER = 1000
FINGER_RANGE = (LEAST_FINGER, 20000)
LENGTH_RANGE = (MIN_LENGTH[NFET] * 1000, 20000)
PAIR_FINGERS = (4, 16)
RATIO_RANGE = (1, 4)

# Gate spines sit SPINE out from the diffusion, and the ring MARGIN out from the outermost shape
SPINE = 600
MARGIN = 700
LINE_HALF = HALF_MCON + R["met1_enclose_mcon"]
BAR_END = HALF_LICON + 80


def on_grid(name, value_nm, low, high, unit="um"):
    """Refuse a length off the 5 nm grid or outside low to high, naming the input and its range."""
    grid = R["grid"]
    text = f"{value_nm / 1000:g} {unit}"
    if abs(value_nm - round(value_nm / grid) * grid) > 1e-6:
        raise InputError(f"{name}: {text} is off the {grid} nm grid")
    if not low <= value_nm <= high:
        raise InputError(f"{name}: {text} is outside {low / 1000:g} to {high / 1000:g} um")
    return int(round(value_nm))


def check_ring(width, height):
    """The inner size of a ring in nm, from um."""
    return (on_grid("inner width", width * 1000, *RING_RANGE), on_grid("inner height", height * 1000, *RING_RANGE))


def check_devices(width, length, count, name, count_range, step=1):
    """Finger width and length in nm from um, and the count, each within its range."""
    if width * 1000 < MIN_WIDTH[NFET] * 1000 - 1e-6:
        raise InputError(f"finger width: {width:g} um is under the kit's least {MIN_WIDTH[NFET]:g} um")
    finger = on_grid("finger width", width * 1000, *FINGER_RANGE)
    length = on_grid("finger length", length * 1000, *LENGTH_RANGE)
    return finger, length, check_count(name, count, count_range, step)


def check_count(name, count, count_range, step=1):
    """A whole count within its range, in steps of step from its least."""
    low, high = count_range
    if count != int(count) or not low <= count <= high or (count - low) % step:
        steps = f" in steps of {step}" if step > 1 else ""
        raise InputError(f"{name}: {count} is outside {low} to {high}{steps}")
    return int(count)


def ring(cell, x0, y0, x1, y1, kind, net):
    """A p+ ('p') or n+ ('n', in its n-well) tap ring on li whose inner edge is the box, contacted along
    every side, its net labelled on the left and the right side."""
    outer = (x0 - RING_WIDTH, y0 - RING_WIDTH, x1 + RING_WIDTH, y1 + RING_WIDTH)
    sides = ((outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
             (outer[0], y0, x0, y1), (x1, y0, outer[2], y1))
    for side in sides:
        cell.box("tap", *side)
        cell.box("li", *side)

    # Cover the ring with its implant, and an n ring with its n-well
    implant = "psdm" if kind == "p" else "nsdm"
    _frame(cell, implant, x0, y0, x1, y1, RING_WIDTH, R["implant_enclose"])
    if kind == "n":
        _frame(cell, "nwell", x0, y0, x1, y1, RING_WIDTH, well_reach())

    # Contact every side at even steps
    middle = RING_WIDTH // 2
    for x in _spread(x0, x1):
        for y in (y0 - middle, y1 + middle):
            square(cell, "licon", x, y, HALF_LICON)
    for y in _spread(y0, y1):
        for x in (x0 - middle, x1 + middle):
            square(cell, "licon", x, y, HALF_LICON)
    for x in (x0 - middle, x1 + middle):
        cell.label("li", net, x, (y0 + y1) // 2, pin=True)
    return outer


def well_reach():
    """How far an n+ ring's n-well reaches past both edges of the ring, for the kit's least well width."""
    grow = (R["nwell_width"] - RING_WIDTH + 1) // 2
    return grow + grow % R["grid"]


def _frame(cell, layer, x0, y0, x1, y1, width, grow):
    """Four boxes of layer over a ring of width around the box, grown by grow on both edges."""
    out, inside = width + grow, grow
    cell.box(layer, x0 - out, y0 - out, x1 + out, y0 + inside)
    cell.box(layer, x0 - out, y1 - inside, x1 + out, y1 + out)
    cell.box(layer, x0 - out, y0 + inside, x0 + inside, y1 - inside)
    cell.box(layer, x1 - inside, y0 + inside, x1 + out, y1 - inside)


def _spread(low, high):
    """Contact positions along an inner edge from low to high, at most CONTACT_STEP apart."""
    count = max(1, (high - low) // CONTACT_STEP)
    step = (high - low) // (count + 1)
    step -= step % R["grid"]
    return [low + step * (index + 1) for index in range(count)]


def guard_ring_tile(kind, width, height):
    """guard_ring_p or guard_ring_n: a ring alone around an empty inner box of width by height um."""
    inner_x, inner_y = check_ring(width, height)
    default = (inner_x, inner_y) == (5000, 5000)
    name = f"guard_ring_{kind}" + ("" if default else f"_{inner_x}x{inner_y}")
    net = "VSUB" if kind == "p" else "VNW"
    cell = Cell(name, inner_x + 2 * RING_WIDTH, inner_y + 2 * RING_WIDTH, ports=[net])
    ring(cell, RING_WIDTH, RING_WIDTH, RING_WIDTH + inner_x, RING_WIDTH + inner_y, kind, net)
    return cell


def units_strip(cell, units, finger, length, left, right, model=NFET):
    """One strip of two-finger units over shared sources, a dummy finger at each end, routed.

    units lists (gate net, drain net) from the bottom up. Gates on nets in left join a poly spine at
    the left, those in right one at the right; the dummies' gates reach the ring at the right.
    model is nfet_01v8 or pfet_01v8, whose strip takes the p+ implant.
    Returns the strip's extent (x0, y0, x1, y1) of every drawn shape but the ring.
    """
    rows = [contact_row("S"), gate("B", length), contact_row("S")]
    for gate_net, drain in units:
        rows += [gate(gate_net, length), contact_row(drain), gate(gate_net, length), contact_row("S")]
    rows += [gate("B", length), contact_row("S")]
    x0, x1 = 0, finger
    centres = strip(cell, "M", model, "B", x0, x1, 0, rows, draw_contact=_licon)
    top = max(box.y1 for box in cell.shapes if box.layer == "diff")
    enclose = R["implant_enclose"]
    cell.box("nsdm" if model == NFET else "psdm", x0 - enclose, -enclose, x1 + enclose, top + enclose)

    # Bar each contact row on li, and drop each net's met1 line onto its rows
    drains = sorted({drain for _, drain in units})
    lines = {drains[0]: x0 + LINE_HALF, "S": (x0 + x1) // 2, drains[-1]: x1 - LINE_HALF}
    spans = {}
    for index, row in enumerate(rows):
        if row.kind != "contact":
            continue
        y = centres[index]
        cell.box("li", x0 - 20, y - HALF_LICON, x1 + 20, y + HALF_LICON)
        square(cell, "mcon", lines[row.net], y, HALF_MCON)
        low, high = spans.get(row.net, (y, y))
        spans[row.net] = (min(low, y), max(high, y))
    for net, (low, high) in spans.items():
        x = lines[net]
        cell.box("met1", x - LINE_HALF, low - HALF_MCON - R["met1_enclose_mcon_end"], x + LINE_HALF,
                 high + HALF_MCON + R["met1_enclose_mcon_end"])
        cell.label("met1", net, x, (low + high) // 2, pin=True)

    # Join each gate net's fingers on a spine with its contact, and take each dummy to the right
    spine_x = {net: x0 - SPINE for net in left} | {net: x1 + SPINE for net in right}
    low_y = 0
    finger_spans = {}
    for index, row in enumerate(rows):
        if row.kind == "gate":
            finger_spans.setdefault(row.net, []).append((low_y, low_y + length))
        low_y = _next_row(rows, index, low_y, length)
    contacts = {}
    for net, spans_of in finger_spans.items():
        if net == "B":
            for low, high in spans_of:
                cell.box("poly", x1, low, x1 + SPINE, high)
                y = (low + high) // 2
                poly_contact(cell, x1 + SPINE, y)
                contacts.setdefault("B", []).append((x1 + SPINE, y))
            continue
        x = spine_x[net]
        edge = x0 - R["poly_endcap"] if x < x0 else x1 + R["poly_endcap"]
        for low, high in spans_of:
            cell.box("poly", min(x, edge), low, max(x, edge), high)
        bottom, top_y = spans_of[0][0], spans_of[-1][1]
        cell.box("poly", x - 85, bottom, x + 85, top_y)
        y = (bottom + top_y) // 2
        poly_contact(cell, x, y)
        cell.label("li", net, x, y, pin=True)
        contacts[net] = (x, y)
    extent = (x0 - SPINE - 185, -enclose, x1 + SPINE + 185, top + enclose)
    return extent, contacts, lines


def _next_row(rows, index, low, length):
    """The bottom of the row after index, from the strip's row heights."""
    row = rows[index]
    if row.kind == "gate":
        return low + length
    return low + (END_ROW if index in (0, len(rows) - 1) else CONTACT_ROW)


def _licon(cell, x, y):
    square(cell, "licon", x, y, HALF_LICON)


def _ringed(cell, extent, contacts, kind):
    """Ring the tile with a p+ or n+ tap to B, and take each dummy gate's contact to the ring on li.
    An n+ ring's tile lies in one n-well, out to the ring's own well."""
    x0, y0, x1, y1 = extent[0] - MARGIN, extent[1] - MARGIN, extent[2] + MARGIN, extent[3] + MARGIN
    outer = ring(cell, x0, y0, x1, y1, kind, "B")
    if kind == "n":
        reach = well_reach()
        cell.box("nwell", outer[0] - reach, outer[1] - reach, outer[2] + reach, outer[3] + reach)
    for x, y in contacts.get("B", []):
        cell.box("li", x - HALF_LICON, y - HALF_LICON, x1, y + HALF_LICON)
    return x0, y0, x1, y1


def _name(base, finger, length, count, default):
    if (finger, length, count) == default:
        return base
    return f"{base}_w{finger}_l{length}_{count}"


def pair_nfet(width=2.0, length=1.0, fingers=4):
    """Two nfet_01v8 in ABBA over one strip, two-finger units sharing each drain, inside a p+ ring."""
    finger, length_nm, fingers = check_devices(width, length, fingers, "fingers per device", PAIR_FINGERS, 4)
    units = []
    for _ in range(fingers // 4):
        units += [("G1", "D1"), ("G2", "D2"), ("G2", "D2"), ("G1", "D1")]
    name = _name("pair_nfet", finger, length_nm, fingers, (2000, 1000, 4))
    cell = Cell(name, 0, 0, ports=["D1", "D2", "G1", "G2", "S", "B"])
    extent, contacts, _ = units_strip(cell, units, finger, length_nm, left=("G1",), right=("G2",))
    return _finish(cell, extent, contacts)


def mirror_units(ratio):
    """The mirror's two-finger units from the bottom up, the reference's two placed symmetrically."""
    side = ratio // 2
    pattern = ["O"] * side + ["R"] + ["O"] * (2 * ratio - 2 * side) + ["R"] + ["O"] * side
    return [("IN", "IN") if unit == "R" else ("IN", "OUT") for unit in pattern]


def mirror_nfet(width=2.0, length=2.0, ratio=2):
    """An nfet_01v8 mirror 1:ratio, reference and output units interleaved, inside a p+ ring."""
    return _mirror("mirror_nfet", NFET, "p", width, length, ratio)


def mirror_pfet(width=2.0, length=2.0, ratio=2):
    """A pfet_01v8 mirror 1:ratio, reference and output units interleaved, in an n-well inside an n+ ring."""
    return _mirror("mirror_pfet", PFET, "n", width, length, ratio)


def _mirror(base, model, kind, width, length, ratio):
    finger, length_nm, ratio = check_devices(width, length, ratio, "ratio", RATIO_RANGE)
    name = _name(base, finger, length_nm, ratio, (2000, 2000, 2))
    cell = Cell(name, 0, 0, ports=["IN", "OUT", "S", "B"])
    extent, contacts, lines = units_strip(cell, mirror_units(ratio), finger, length_nm, left=("IN",), right=(),
                                          model=model)

    # Tie the reference's drain to the gates: a met1 jog from the gate contact to the IN line
    x, y = contacts.pop("IN")
    stack(cell, x, y, "met1")
    cell.box("met1", x - LINE_HALF, y - LINE_HALF, lines["IN"], y + LINE_HALF)
    return _finish(cell, extent, contacts, kind)


def _finish(cell, extent, contacts, kind="p"):
    x0, y0, x1, y1 = _ringed(cell, extent, contacts, kind)
    shift_x, shift_y = RING_WIDTH - x0, RING_WIDTH - y0
    _move(cell, shift_x, shift_y)
    cell.width, cell.height = x1 - x0 + 2 * RING_WIDTH, y1 - y0 + 2 * RING_WIDTH
    return cell


def _move(cell, dx, dy):
    """Shift every shape and label so that the ring's outer corner sits at the origin."""
    cell.shapes = [Box(box.layer, box.x0 + dx, box.y0 + dy, box.x1 + dx, box.y1 + dy) for box in cell.shapes]
    cell.labels = [Label(label.layer, label.text, label.x + dx, label.y + dy, label.pin) for label in cell.labels]
