"""Edge and tap strip cells of the array.

Every cell here takes its x positions from the bitcell's frame, so columns line up. The edge
cell holds a dummy bitcell with its word line tied to VSS and, on its outer side, the four
vertical met2 supplies VNW, VPW, VDD and VSS. Tap strips carry p+ taps to VPW in the p-well and n+ taps to VNW in the
n-well column, on two met1 rails.
"""
from eisberg.model import Cell
from eisberg.primitives.bitcell import HALF_LICON, HALF_MCON, POLY_PAD, RAIL, VIA_PAD, draw_body
from eisberg.tech import RULES as R

STRAP_WIDTH = 480
OUTER_WIDTH = 1700
SUPPLY_TRACKS = {"VNW": 200, "VPW": 600, "VDD": 1000, "VSS": 1400}
TAP_HEIGHT = 1150
VPW_RAIL = 340
VNW_RAIL = 760
TAP_HALF = 205


def _square(cell, layer, cx, cy, half):
    cell.box(layer, cx - half, cy - half, cx + half, cy + half)


def _poly_contact(cell, cx, cy):
    """A poly contact with its pad, npc and li, li reaching 80 nm past it vertically."""
    cell.box("poly", cx - POLY_PAD, cy - 165, cx + POLY_PAD, cy + 165)
    _square(cell, "licon", cx, cy, HALF_LICON)
    _square(cell, "npc", cx, cy, HALF_LICON + R["npc_enclose_licon"])
    cell.box("li", cx - 85, cy - 170, cx + 85, cy + 170)


def _via(cell, cx, cy):
    """A via from a met1 rail to a vertical met2 line, its met1 pad wide along the rail."""
    _square(cell, "via", cx, cy, R["via"] // 2)
    cell.box("met1", cx - VIA_PAD[1], cy - VIA_PAD[0], cx + VIA_PAD[1], cy + VIA_PAD[0])


def _rails(cell, frame, x0, x1):
    cell.box("met1", x0, frame.vdd_rail - RAIL, x1, frame.vdd_rail + RAIL)
    cell.box("met1", x0, frame.vss_rail - RAIL, x1, frame.vss_rail + RAIL)


def _supplies(cell, height, vias):
    """The four vertical met2 supplies of the outer region, with vias at {net: y}."""
    for net, x in SUPPLY_TRACKS.items():
        cell.box("met2", x - 130, 0, x + 130, height)
        cell.label("met2", net, x, height // 2, pin=True)
        if net in vias:
            _via(cell, x, vias[net])


def edge(frame, tied=False):
    """Outer region, a dummy bitcell and the word-line strap; outer side at x = 0.

    The dummy bitcell's own word line is tied to VSS. The strap on the inner side takes the row's
    word line from poly to a met1 pad; in the tied form, for dummy rows, down to the VSS rail.
    """
    width = OUTER_WIDTH + frame.width + STRAP_WIDTH
    name = "sram_edgetie" if tied else "sram_edge"
    ports = (["VDD", "VSS", "VPW", "VNW"] if tied else ["WL", "VDD", "VSS", "VPW", "VNW"])
    cell = Cell(f"{name}{frame.sizes.tag()}", width, frame.height, ports=ports)

    # Draw the dummy body with its own word line, cut short of the strap
    tie = OUTER_WIDTH - 150
    draw_body(cell, frame, x=OUTER_WIDTH, wl=(tie - OUTER_WIDTH, frame.width - R["poly_space"] // 2),
              bit_lines=False, nets={"WL": "VSS", "BL": "DBL", "BLB": "DBLB", "Q": "DQ", "QB": "DQB"})
    _rails(cell, frame, 0, OUTER_WIDTH)
    _rails(cell, frame, OUTER_WIDTH + frame.width, width)

    # Tie the dummy word line to VSS
    _poly_contact(cell, tie, frame.wl)
    cell.box("li", tie - 85, frame.vss_rail - 85, tie + 85, frame.wl)
    _square(cell, "mcon", tie, frame.vss_rail, HALF_MCON)

    # Draw the strap, poly reaching the first column
    center = OUTER_WIDTH + frame.width + 240
    low = frame.wl - frame.sizes.ax_length // 2 // R["grid"] * R["grid"]
    cell.box("poly", center, low, width, low + frame.sizes.ax_length)
    _poly_contact(cell, center, frame.wl)
    if tied:
        cell.box("li", center - 85, frame.vss_rail - 85, center + 85, frame.wl)
        _square(cell, "mcon", center, frame.vss_rail, HALF_MCON)
    else:
        _square(cell, "mcon", center, frame.wl, HALF_MCON)
        cell.box("met1", center - VIA_PAD[0], frame.wl - VIA_PAD[1], center + VIA_PAD[0], frame.wl + VIA_PAD[1])
        cell.label("met1", "WL", center, frame.wl, pin=True)

    # Draw the vertical supplies, joined to the rails of this row
    _supplies(cell, frame.height, {"VDD": frame.vdd_rail, "VSS": frame.vss_rail})
    cell.label("nwell", "VNW", OUTER_WIDTH + frame.width // 2, frame.height - 100)
    cell.label("pwell", "VPW", OUTER_WIDTH + frame.n0 - 60, frame.height // 2)
    return cell


def _draw_taps(cell, frame, x=0):
    """p+ taps under both n-diffusion columns and an n+ tap in the n-well column, on their rails."""
    w = frame.width
    ptap_edge = frame.nwell - R["nwell_ptap_space"]
    nsdm_edge = frame.nwell + R["implant_space"]
    ntap = (nsdm_edge + R["implant_enclose"], w - nsdm_edge - R["implant_enclose"])

    def box(layer, x0, y0, x1, y1):
        cell.box(layer, x + min(x0, x1), y0, x + max(x0, x1), y1)

    # Draw the n-well column and implants
    box("nwell", frame.nwell, 0, w - frame.nwell, TAP_HEIGHT)
    for x0, x1 in ((0, nsdm_edge), (w, w - nsdm_edge)):
        box("psdm", x0, 0, x1, TAP_HEIGHT)
    box("nsdm", nsdm_edge, 0, w - nsdm_edge, TAP_HEIGHT)

    # Draw p+ and n+ taps, two contacts each
    edge_space = R["diff_space"] // 2
    taps = [((edge_space, ptap_edge), VPW_RAIL), ((w - ptap_edge, w - edge_space), VPW_RAIL), (ntap, VNW_RAIL)]
    for (low, high), rail in taps:
        box("tap", low, rail - TAP_HALF, high, rail + TAP_HALF)
        box("li", low, rail - 85, high, rail + 85)
        for cx in (low + 165, high - 165):
            box("licon", cx - HALF_LICON, rail - HALF_LICON, cx + HALF_LICON, rail + HALF_LICON)
            box("mcon", cx - HALF_MCON, rail - HALF_MCON, cx + HALF_MCON, rail + HALF_MCON)


def _tap_rails(cell, width):
    cell.box("met1", 0, VPW_RAIL - RAIL, width, VPW_RAIL + RAIL)
    cell.box("met1", 0, VNW_RAIL - RAIL, width, VNW_RAIL + RAIL)


def tap(frame):
    """One column of the tap strip, bit lines passing through on met2."""
    cell = Cell(f"sram_tap{frame.sizes.tag()}", frame.width, TAP_HEIGHT, ports=["BL", "BLB", "VPW", "VNW"])
    _draw_taps(cell, frame)
    _tap_rails(cell, frame.width)
    for net, cx in (("BL", frame.n_contact), ("BLB", frame.width - frame.n_contact)):
        cell.box("met2", cx - 130, 0, cx + 130, TAP_HEIGHT)
        cell.label("met2", net, cx, TAP_HEIGHT // 2, pin=True)
    cell.label("met1", "VPW", frame.width // 2, VPW_RAIL, pin=True)
    cell.label("met1", "VNW", frame.width // 2, VNW_RAIL, pin=True)
    return cell


def tap_end(frame):
    """The tap strip under the edge and strap columns: taps, and the vertical supplies on its rails."""
    width = OUTER_WIDTH + frame.width + STRAP_WIDTH
    cell = Cell(f"sram_tapend{frame.sizes.tag()}", width, TAP_HEIGHT, ports=["VDD", "VSS", "VPW", "VNW"])
    _draw_taps(cell, frame, x=OUTER_WIDTH)
    _tap_rails(cell, width)
    _supplies(cell, TAP_HEIGHT, {"VPW": VPW_RAIL, "VNW": VNW_RAIL})
    return cell
