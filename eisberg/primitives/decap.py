"""MIM decoupling tile: cap_mim_m3_1 units between a met4 and a met3 supply."""
from eisberg.model import Cell
from eisberg.primitives.analog import check_count, on_grid
from eisberg.tech import RULES as R

MODEL = "sky130_fd_pr__cap_mim_m3_1"

# The kit's range of one unit's drawn plate (its device generator's wmin, wmax, lmin and lmax)
PLATE_RANGE = (2000, 30000)
UNITS_RANGE = (1, 16)
DEFAULT = (10000, 10000, 2, 2)

# Via3 at a sparse pitch, so that Magic reads every cut as a contact of its own and a 30 um unit's file stays small
VIA3_PITCH = 1500

# Straps of each plate to the unit's edges, where abutted units join
STRAP = 1000

# The kit's density deck fails a metal that covers more than 60% of the tile; keep one point under it
DENSITY_BOUND = 0.59
GAP_STEP = 10


class Unit:
    """The drawn sizes of one unit in nm: its plate, the gap between bottom plates and its footprint."""

    def __init__(self, width, length, gap):
        self.width, self.length, self.gap = width, length, gap
        self.bottom = (width + 2 * R["met3_enclose_capm"], length + 2 * R["met3_enclose_capm"])
        self.pitch = (self.bottom[0] + gap, self.bottom[1] + gap)

    def met3_area(self):
        """The bottom plate and its straps, across the gap in each direction."""
        return self.bottom[0] * self.bottom[1] + 2 * STRAP * self.gap

    def met4_area(self):
        """The top plate and its straps, from the plate's edge across the gap in each direction."""
        reach = self.gap + 2 * R["met3_enclose_capm"]
        return self.width * self.length + 2 * STRAP * reach

    def density(self, layer):
        area = self.met3_area() if layer == "met3" else self.met4_area()
        return area / (self.pitch[0] * self.pitch[1])


def least_gap(width, length):
    """The least gap between bottom plates, from the kit's spacing up, at which met3 and met4 stay under the bound."""
    gap = R["bottom_plate_space"]
    while max(Unit(width, length, gap).density(layer) for layer in ("met3", "met4")) > DENSITY_BOUND:
        gap += GAP_STEP
    return gap


def check(width, length, columns, rows):
    """Plate width and length in nm from um, and the units in x and y, each within its range."""
    width_nm = on_grid("unit width", width * 1000, *PLATE_RANGE)
    length_nm = on_grid("unit length", length * 1000, *PLATE_RANGE)
    return (width_nm, length_nm, check_count("units in x", columns, UNITS_RANGE),
            check_count("units in y", rows, UNITS_RANGE))


def unit_cell(width, length):
    """One unit on its own footprint: the bottom plate on met3, the capacitor, via3 and the top plate on met4,
    each plate strapped to all four edges at its own offset, so that abutted units join on both nets."""
    unit = Unit(width, length, least_gap(width, length))
    cell = Cell(f"decap_mim_unit_w{width}_l{length}", *unit.pitch, ports=["TOP", "BOT"])
    half = unit.gap // 2
    x0, y0 = half + R["met3_enclose_capm"], half + R["met3_enclose_capm"]
    x1, y1 = x0 + width, y0 + length

    # Draw the plates and the capacitor
    cell.box("met3", half, half, half + unit.bottom[0], half + unit.bottom[1])
    cell.box("capm", x0, y0, x1, y1)
    cell.box("met4", x0, y0, x1, y1)
    cell.capacitor("C0", MODEL, "TOP", "BOT", width, length)

    # Place via3 across the top plate, its enclosure kept on every side
    for x in _spread(x0, x1):
        for y in _spread(y0, y1):
            cell.box("via3", x - R["via3"] // 2, y - R["via3"] // 2, x + R["via3"] // 2, y + R["via3"] // 2)

    # Strap each plate to the edges, met3 a quarter below and left of the middle, met4 a quarter above and right
    middle_x, middle_y = (x0 + x1) // 2, (y0 + y1) // 2
    for layer, shift_x, shift_y in (("met3", -width // 4, -length // 4), ("met4", width // 4, length // 4)):
        y = _snapped(middle_y + shift_y)
        x = _snapped(middle_x + shift_x)
        cell.box(layer, 0, y - STRAP // 2, unit.pitch[0], y + STRAP // 2)
        cell.box(layer, x - STRAP // 2, 0, x + STRAP // 2, unit.pitch[1])
    return cell


def _spread(low, high):
    """Via3 centres from low to high at VIA3_PITCH, centred, each cut the capacitor's enclosure inside."""
    inner = high - low - 2 * R["capm_enclose_via3"] - R["via3"]
    count = inner // VIA3_PITCH + 1
    first = _snapped(low + (high - low - (count - 1) * VIA3_PITCH) // 2)
    return [first + index * VIA3_PITCH for index in range(count)]


def _snapped(value):
    return value - value % R["grid"]


def decap_mim(width=10.0, length=10.0, columns=2, rows=2):
    """decap_mim: columns by rows abutted units, the top plates on VDD (met4) and the bottom plates on VSS (met3)."""
    width_nm, length_nm, columns, rows = check(width, length, columns, rows)
    unit = unit_cell(width_nm, length_nm)
    default = (width_nm, length_nm, columns, rows) == DEFAULT
    name = "decap_mim" + ("" if default else f"_w{width_nm}_l{length_nm}_{columns}x{rows}")
    cell = Cell(name, unit.width * columns, unit.height * rows, ports=["VDD", "VSS"])
    for row in range(rows):
        for column in range(columns):
            cell.add(f"U{row}_{column}", unit, column * unit.width, row * unit.height, TOP="VDD", BOT="VSS")

    # Label each supply on its own plate of the first unit
    gap = unit.width - width_nm - 2 * R["met3_enclose_capm"]
    corner = gap // 2 + R["met3_enclose_capm"]
    cell.label("met4", "VDD", corner + width_nm // 2, corner + length_nm // 2, pin=True)
    cell.label("met3", "VSS", gap // 2 + R["met3_enclose_capm"] // 2, corner + length_nm // 2, pin=True)
    return cell
