"""The DAC's resistor string: res_high_po_0p35 units interleaved across two rows, with dummies."""
from eisberg.model import Cell
from eisberg.primitives.analog import RING_WIDTH, ring
from eisberg.tech import RULES as R

MODEL = "sky130_fd_pr__res_high_po_0p35"
BITS = (4, 6)
DEFAULT_LENGTH = 9000

# Kit rules of the precision poly resistor, in nm
WIDTH = R["res_width"]
PITCH = R["res_width"] + R["res_space"]
SLOT_WIDTH, SLOT_LENGTH = R["res_slot"]
TERMINAL = SLOT_LENGTH + R["res_poly_enclose_slot"]
LI_TERMINAL = TERMINAL + R["res_poly_enclose_slot"]

# Routing: met1 stubs down from each pin, met2 tracks along each channel, met3 down the array
TRACK = 420
STUB = 130
PIN_INSET = 120
JOG = 200
MARGIN = 500
RPM_END = 460
HALF_MCON = R["mcon"] // 2
HALF_VIA = R["via"] // 2
HALF_VIA2 = R["via2"] // 2
MET3_HALF = 165


class InputError(ValueError):
    """A string input outside its accepted range."""


def check(bits, length):
    """Refuse a resolution outside 4 to 6 bits and a segment shorter than the kit's least length."""
    if not isinstance(bits, int) or not BITS[0] <= bits <= BITS[1]:
        raise InputError(f"bits: {bits} is outside {BITS[0]} to {BITS[1]}")
    if length < R["res_min_length"]:
        raise InputError(f"segment length: {length / 1000:g} um is under the kit's least "
                         f"{R['res_min_length'] / 1000:g} um for {MODEL}")
    if length % R["grid"]:
        raise InputError(f"segment length: {length / 1000:g} um is off the {R['grid'] / 1000:g} um grid")


def placement(units):
    """{unit: ((row, column) of A, (row, column) of B)}; columns 0 and units + 1 hold the dummies.

    Each unit's two segments sit point-symmetric about the array's centre, so that a linear
    gradient in either direction adds the same to every unit.
    """
    return {k: ((0, k + 1), (1, units - k)) for k in range(units)}


def tap_name(index, units):
    """The net of the tap below unit index: VLO, T1 .. T(units - 1), VHI."""
    if index == 0:
        return "VLO"
    return "VHI" if index == units else f"T{index}"


class _Drawing:
    """Coordinates of one string: columns, rows and channel tracks, in nm."""

    def __init__(self, units, length):
        self.units, self.length = units, length
        self.segment = length + 2 * TERMINAL
        self.bottom_tracks = units
        self.middle_tracks = units
        self.row0 = TRACK * (self.bottom_tracks + 1)
        self.row1 = self.row0 + self.segment + TRACK * (self.middle_tracks + 1)
        self.top = self.row1 + self.segment + 2 * TRACK
        self.width = 2 * MARGIN + (units + 2) * PITCH - R["res_space"]

        # Keep the guard ring's inner edge MARGIN from the segments at the sides, below the lower
        # channel and two tracks above the upper row
        self.ring = (0, 0, self.width, self.top)

    def top_track(self):
        return self.row1 + self.segment + TRACK // 2

    def centre(self, column):
        return MARGIN + column * PITCH + WIDTH // 2

    def row_base(self, row):
        return self.row0 if row == 0 else self.row1

    def bottom_track(self, index):
        return TRACK * (index + 1)

    def middle_track(self, index):
        return self.row0 + self.segment + TRACK * (index + 1)


def _box(cell, layer, cx, cy, half_x, half_y):
    cell.box(layer, cx - half_x, cy - half_y, cx + half_x, cy + half_y)


def segment(length):
    """One segment with ports BOTTOM, TOP and VSUB: poly, body marker, contact slots, npc and terminal li."""
    height = length + 2 * TERMINAL
    cell = Cell(f"res_segment_l{length}", WIDTH, height, ports=["BOTTOM", "TOP", "VSUB"])
    cell.box("poly", 0, 0, WIDTH, height)
    cell.box("polyres", 0, TERMINAL, WIDTH, height - TERMINAL)
    enclose = R["res_npc_enclose"]
    cell.box("npc", -enclose, -enclose, WIDTH + enclose, height + enclose)
    inset = (WIDTH - SLOT_WIDTH) // 2
    for low in (R["res_poly_enclose_slot"], height - TERMINAL):
        cell.box("licon", inset, low, WIDTH - inset, low + SLOT_LENGTH)
    cell.box("li", 0, 0, WIDTH, LI_TERMINAL)
    cell.box("li", 0, height - LI_TERMINAL, WIDTH, height)

    # Cover the segment with the high-resistance poly implant and the p+ implant, across to the
    # pitch on both sides, so that the segments of a row join them into one piece. Magic reads
    # each cell alone, and a segment without them would read as generic poly.
    half_gap = R["res_space"] // 2
    cell.box("rpm", -half_gap, -R["res_rpm_enclose"], WIDTH + half_gap, height + R["res_rpm_enclose"])
    cell.box("psdm", -half_gap, -R["res_rpm_enclose"], WIDTH + half_gap, height + R["res_rpm_enclose"])
    cell.resistor("R", MODEL, "BOTTOM", "TOP", "VSUB", length)
    return cell


def _pin(cell, drawing, row, column, top, offset=0):
    """The contact of one terminal to a met1 stub at the column's centre plus offset. Returns (x, y) of the mcon."""
    cx = drawing.centre(column)
    y0 = drawing.row_base(row)
    cy = y0 + drawing.segment - PIN_INSET if top else y0 + PIN_INSET
    x = cx + offset
    if offset:
        low, high = sorted((cx - WIDTH // 2 if offset < 0 else cx + WIDTH // 2, x + (HALF_MCON if offset > 0 else -HALF_MCON)))
        cell.box("li", low, cy - HALF_MCON, high, cy + HALF_MCON)
    _box(cell, "mcon", x, cy, HALF_MCON, HALF_MCON)
    return x, cy


def _stub(cell, x, y_from, y_to):
    """A met1 stub from an mcon at y_from to a via onto a met2 track at y_to."""
    low, high = sorted((y_from, y_to))
    reach = HALF_VIA + R["met1_enclose_via_end"]
    cell.box("met1", x - STUB, low - reach, x + STUB, high + reach)
    _box(cell, "via", x, y_to, HALF_VIA, HALF_VIA)


def _track(cell, y, x_a, x_b):
    """A met2 track between two vias on it."""
    low, high = sorted((x_a, x_b))
    reach = HALF_VIA + R["met2_enclose_via_end"]
    cell.box("met2", low - reach, y - STUB, high + reach, y + STUB)


def _via2(cell, x, y):
    """A via from a met2 track up to a met3 line, with the larger met2 pad that it needs."""
    half_x, half_y = HALF_VIA2 + R["met2_enclose_via2_end"], HALF_VIA2 + R["met2_enclose_via2"]
    _box(cell, "met2", x, y, half_x, half_y)
    _box(cell, "via2", x, y, HALF_VIA2, HALF_VIA2)


def _middle(name, drawing, where):
    """The middle channel: each unit's A joined to its B, A's pins left of centre and B's right."""
    units = drawing.units
    cell = Cell(name, drawing.width, drawing.top, ports=[f"M{k}" for k in range(units)])
    for k, ((_, column_a), (_, column_b)) in where.items():
        y = drawing.middle_track(k)
        xa, ya = _pin(cell, drawing, 0, column_a, top=True, offset=-JOG)
        xb, yb = _pin(cell, drawing, 1, column_b, top=False, offset=JOG)
        _stub(cell, xa, ya, y)
        _stub(cell, xb, yb, y)
        _track(cell, y, xa, xb)
    return cell


def _drops(name, drawing, where, taps):
    """Each B's top brought down the array on met3 to its track in the lower channel, and VHI on a met2 pad."""
    units = drawing.units
    cell = Cell(name, drawing.width, drawing.top, ports=list(taps[1:]))
    top_track = drawing.top_track()
    for k, (_, (_, column_b)) in where.items():
        xb, yb = _pin(cell, drawing, 1, column_b, top=True)
        _stub(cell, xb, yb, top_track)
        if k == units - 1:
            _track(cell, top_track, xb, xb)
            continue
        y = drawing.bottom_track(k + 1)
        _via2(cell, xb, top_track)
        _via2(cell, xb, y)
        cell.box("met3", xb - MET3_HALF, y - MET3_HALF, xb + MET3_HALF, top_track + MET3_HALF)
    return cell


def _lower(name, drawing, where, taps):
    """The lower channel: each tap's track from its met3 drop to the next unit's A, and VLO on a met2 pad."""
    units = drawing.units
    cell = Cell(name, drawing.width, drawing.top, ports=list(taps[:-1]))
    x, y = _pin(cell, drawing, 0, where[0][0][1], top=False)
    _stub(cell, x, y, drawing.bottom_track(0))
    _track(cell, drawing.bottom_track(0), x, x)
    for k in range(units - 1):
        y = drawing.bottom_track(k + 1)
        xa, ya = _pin(cell, drawing, 0, where[k + 1][0][1], top=False)
        _stub(cell, xa, ya, y)
        _track(cell, y, xa, drawing.centre(where[k][1][1]))
    return cell


def res_string(bits=5, length=DEFAULT_LENGTH):
    """The string of 2^bits - 1 units of two segments each, with ports VLO, T1 .. T(2^bits - 2), VHI and VSUB."""
    check(bits, length)
    units = 2 ** bits - 1
    drawing = _Drawing(units, length)
    name = f"res_string_{bits}b" + ("" if length == DEFAULT_LENGTH else f"_l{length}")
    taps = [tap_name(index, units) for index in range(units + 1)]
    cell = Cell(name, drawing.width, drawing.top, ports=taps + ["VSUB"])

    # Place every segment, the dummies at both ends of each row on nets of their own
    where = placement(units)
    unit = segment(length)
    nets = {}
    for k, ((_, column_a), (_, column_b)) in where.items():
        nets[(0, column_a)] = ("A", k, taps[k], f"M{k}")
        nets[(1, column_b)] = ("B", k, f"M{k}", taps[k + 1])
    for row in (0, 1):
        for side, column in (("L", 0), ("R", units + 1)):
            nets[(row, column)] = ("D", f"{row}{side}", f"D{row}{side}_BOTTOM", f"D{row}{side}_TOP")
    for (row, column), (kind, index, bottom, top) in sorted(nets.items()):
        cell.add(f"{kind}{index}", unit, drawing.centre(column) - WIDTH // 2, drawing.row_base(row),
                 BOTTOM=bottom, TOP=top, VSUB="VSUB")

    # Reach each row's high-resistance implant 0.46 um past its outer segments, where Magic draws it
    # when it writes the layout back, so that build/gds stays the layout that signoff checks
    x_low, x_high = drawing.centre(0) - WIDTH // 2, drawing.centre(units + 1) + WIDTH // 2
    for row in (0, 1):
        y = drawing.row_base(row)
        cell.box("rpm", x_low - RPM_END, y - R["res_rpm_enclose"], x_high + RPM_END,
                 y + drawing.segment + R["res_rpm_enclose"])

    # Cover the resistors and the ring with the p+ implant in one piece, which keeps the implant
    # space that separate pieces would need
    y_low, y_high = drawing.row0, drawing.row1 + drawing.segment
    enclose = RING_WIDTH + R["implant_enclose"]
    cell.box("psdm", -enclose, -enclose, drawing.width + enclose, drawing.top + enclose)

    # Route the middle channel, the met3 drops and the lower channel in cells of their own, which
    # keeps every file small
    for route in (_middle(f"{name}_middle", drawing, where), _drops(f"{name}_drops", drawing, where, taps),
                  _lower(f"{name}_lower", drawing, where, taps)):
        cell.add(route.name.removeprefix(f"{name}_"), route, 0, 0, **{port: port for port in route.ports})

    # Ring the string with a p+ tap to VSUB, in a cell of its own
    ring_cell = Cell(f"{name}_ring", drawing.width + 2 * RING_WIDTH, drawing.top + 2 * RING_WIDTH, ports=["VSUB"])
    ring(ring_cell, *drawing.ring, "p", "VSUB")
    cell.add("ring", ring_cell, 0, 0, VSUB="VSUB")

    # Label the ports: VLO and VHI on their pads, each tap on its met3 line
    cell.label("met2", "VLO", drawing.centre(where[0][0][1]), drawing.bottom_track(0), pin=True)
    cell.label("met2", "VHI", drawing.centre(where[units - 1][1][1]), drawing.top_track(), pin=True)
    for k in range(units - 1):
        cell.label("met3", taps[k + 1], drawing.centre(where[k][1][1]), (y_low + y_high) // 2, pin=True)
    cell.label("li", "VSUB", drawing.ring[0] - RING_WIDTH // 2, (drawing.ring[1] + drawing.ring[3]) // 2, pin=True)
    return cell
