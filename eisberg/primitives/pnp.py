"""PNP diode tile: pnp_05v5 devices in a row, base and collector on VSS, inside a p+ guard ring."""
from eisberg.model import Cell
from eisberg.primitives.analog import RING_WIDTH, InputError, check_count, ring, well_reach
from eisberg.primitives.hv import across, square, HALF_LICON, HALF_MCON
from eisberg.tech import RULES as R

# The kit's two drawn emitters, each a model of its own
MODELS = {680: "sky130_fd_pr__pnp_05v5_W0p68L0p68", 3400: "sky130_fd_pr__pnp_05v5_W3p40L3p40"}
COUNT_RANGE = (1, 8)
DEFAULT = (3400, 1)

# The base ring's inner edge from the emitter (diff/tap.3 with room for both implants), the n-well's
# reach past the base ring, and the guard ring's inner edge from the n-wells
EMITTER_TO_BASE = 300
MARGIN = 500

# Magic writes the pnp marker 0.4 um past the well, so it is drawn there too
MARKER_PAST_WELL = 400
STRAP = 410

# The emitter's li reaches past its diffusion, so that the small emitter's contacts keep li.5 on two edges
LI_PAST = 20


def check(emitter, count):
    """The emitter side in nm from um, one of the kit's drawn sizes, and the devices in parallel."""
    emitter_nm = int(round(emitter * 1000))
    if emitter_nm not in MODELS or abs(emitter * 1000 - emitter_nm) > 1e-6:
        sizes = " or ".join(f"{size / 1000:g}" for size in MODELS)
        raise InputError(f"emitter: {emitter:g} um is not one of the kit's drawn sizes, {sizes} um")
    return emitter_nm, check_count("devices", count, COUNT_RANGE)


def device_cell(emitter):
    """One pnp_05v5 on its own footprint, the pnp marker's: the p+ emitter contacted up to met1, an n+
    base ring drawn by the guard ring's generator, the n-well under both and the marker over the well."""
    inner = emitter // 2 + EMITTER_TO_BASE
    outer = inner + RING_WIDTH + well_reach()
    side = 2 * (outer + MARKER_PAST_WELL)
    cell = Cell(f"pnp_05v5_e{emitter}", side, side, ports=["C", "B", "E"])
    x = y = side // 2
    half = emitter // 2

    # Draw the emitter and contact it up to met1
    cell.box("diff", x - half, y - half, x + half, y + half)
    enclose = R["implant_enclose"]
    cell.box("psdm", x - half - enclose, y - half - enclose, x + half + enclose, y + half + enclose)
    cell.box("li", x - half - LI_PAST, y - half - LI_PAST, x + half + LI_PAST, y + half + LI_PAST)
    cell.box("met1", x - half, y - half, x + half, y + half)
    for cx in across(x - half, x + half):
        for cy in across(y - half, y + half):
            square(cell, "licon", cx, cy, HALF_LICON)
            square(cell, "mcon", cx, cy, HALF_MCON)

    # Ring the emitter with the base contact, then fill its well and mark it
    ring(cell, x - inner, y - inner, x + inner, y + inner, "n", "B")
    cell.box("nwell", x - outer, y - outer, x + outer, y + outer)
    cell.box("pnp", 0, 0, side, side)
    cell.bipolar("Q0", MODELS[emitter], "C", "B", "E")
    return cell


def diode_pnp(emitter=3.4, count=1):
    """diode_pnp: count pnp_05v5 in a row, each emitter on E, base rings and the collector ring on VSS."""
    emitter_nm, count = check(emitter, count)
    default = (emitter_nm, count) == DEFAULT
    name = "diode_pnp" + ("" if default else f"_e{emitter_nm}_{count}")
    cell = Cell(name, 0, 0, ports=["E", "VSS"])

    # Place the devices in a row, their wells the kit's spacing apart
    device = device_cell(emitter_nm)
    well = device.width - 2 * MARKER_PAST_WELL
    pitch = well + R["nwell_space"]
    origin = RING_WIDTH + MARGIN
    for index in range(count):
        cell.add(f"D{index}", device, origin - MARKER_PAST_WELL + index * pitch, origin - MARKER_PAST_WELL,
                 C="VSS", B="VSS", E="E")
    centres = [origin + well // 2 + index * pitch for index in range(count)]
    middle = origin + well // 2

    # Ring the row with the collector's p+ tap, and strap every base ring to it above and below
    x1, y1 = origin + count * pitch - R["nwell_space"] + MARGIN, origin + well + MARGIN
    ring(cell, RING_WIDTH, RING_WIDTH, x1, y1, "p", "VSS")
    base = emitter_nm // 2 + EMITTER_TO_BASE + RING_WIDTH
    for x in centres:
        cell.box("li", x - STRAP // 2, 0, x + STRAP // 2, middle - base + RING_WIDTH)
        cell.box("li", x - STRAP // 2, middle + base - RING_WIDTH, x + STRAP // 2, y1 + RING_WIDTH)

    # Join the emitters on met1 along the row, and label E on the first
    half = emitter_nm // 2
    cell.box("met1", centres[0] - half, middle - half, centres[-1] + half, middle + half)
    cell.label("met1", "E", centres[0], middle, pin=True)
    cell.width, cell.height = x1 + RING_WIDTH, y1 + RING_WIDTH
    return cell
