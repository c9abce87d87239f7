"""Edge and tap strip cells of the array.

Every cell here takes its x positions from the bitcell's frame, so columns line up. The edge
cell holds a dummy bitcell with its word line tied to VSS and, on its outer side, the vertical
met2 supplies VNW, VPW and VDD; the dummy's own VSS line at its outer edge is the VSS supply. Tap
strips carry p+ taps to VPW in the p-well and n+ taps to VNW in the n-well column, on li rails,
and join the vertical VSS and VDD lines of every column on two met1 rails.
"""
from eisberg.model import Cell
from eisberg.primitives.bitcell import HALF_LICON, HALF_MCON, POLY_PAD, VIA_PAD, Boundary, draw_body, via_stack
from eisberg.tech import RULES as R, snap

STRAP_WIDTH = 480
OUTER_WIDTH = 1700
SUPPLY_TRACKS = {"VNW": 200, "VPW": 600, "VDD": 1000, "VSS": OUTER_WIDTH}

# Tap strip rows in nm, bottom up. The rows on either side reach into the strip with their shared
# contacts' diffusion (125), li (165), met1 pads (160) and implants (250), so the taps keep the
# diffusion space and the rails the met1 space from those.
TAP_HEIGHT = 1580
VSS_STRAP = 430
PTAP_Y = 620
NTAP_Y = 960
VDD_STRAP = TAP_HEIGHT - VSS_STRAP
TAP_HALF = 205
RAIL = 115
LI_RAIL = 85


def _square(cell, layer, cx, cy, half):
    cell.box(layer, cx - half, cy - half, cx + half, cy + half)


def _word_line_contact(cell, cx, cy, top):
    """A poly contact on the word line with its pad, li pad and npc, the npc reaching up to top."""
    pad = HALF_LICON + R["poly_enclose_licon_end"]
    cell.box("poly", cx - POLY_PAD, cy - pad, cx + POLY_PAD, cy + pad)
    _square(cell, "licon", cx, cy, HALF_LICON)
    npc = HALF_LICON + R["npc_enclose_licon"]
    cell.box("npc", cx - npc, cy - npc, cx + npc, top)
    cell.box("li", cx - 85, cy - 170, cx + 85, cy + 170)


def _via(cell, cx, cy):
    """A via from a met1 rail to a vertical met2 line, its met1 pad wide along the rail."""
    _square(cell, "via", cx, cy, R["via"] // 2)
    cell.box("met1", cx - VIA_PAD[1], cy - VIA_PAD[0], cx + VIA_PAD[1], cy + VIA_PAD[0])


def _supplies(cell, height):
    """The vertical met2 supplies of the outer region."""
    for net, x in SUPPLY_TRACKS.items():
        cell.box("met2", x - 130, 0, x + 130, height)
        cell.label("met2", net, x, height // 2, pin=True)


def edge(frame, tied=False, boundary=Boundary()):
    """Outer region, a dummy bitcell and the word-line strap; outer side at x = 0.

    The dummy bitcell's own word line is tied to VSS. The strap on the inner side takes the row's
    word line from poly to a met1 pad; in the tied form, for dummy rows, down to VSS. The dummy's
    bit lines are ports, because a shared bit-line edge joins them with the mirrored row's.
    """
    width = OUTER_WIDTH + frame.width + STRAP_WIDTH
    name = "sram_edgetie" if tied else "sram_edge"
    ports = (["DBL", "DBLB", "VDD", "VSS", "VPW", "VNW"] if tied else ["WL", "DBL", "DBLB", "VDD", "VSS", "VPW", "VNW"])
    cell = Cell(f"{name}{boundary.tag}{frame.sizes.tag()}", width, frame.height, ports=ports)

    # Draw the dummy body with its own word line, cut short of the strap
    tie = OUTER_WIDTH - 150
    draw_body(cell, frame, x=OUTER_WIDTH, wl=(tie - OUTER_WIDTH, frame.width - R["poly_space"] // 2),
              bit_lines=False, nets={"WL": "VSS", "BL": "DBL", "BLB": "DBLB", "Q": "DQ", "QB": "DQB"},
              boundary=boundary)

    # Tie the dummy word line to the VSS li bar of the body's outer edge
    _word_line_contact(cell, tie, frame.wl_contact, frame.height)
    cell.box("li", tie - 85, 0, tie + 85, frame.wl_contact)

    # Draw the strap, poly reaching the first column
    center = OUTER_WIDTH + frame.width + 240
    cell.box("poly", center, frame.wl_low, width, frame.wl_low + frame.sizes.ax_length)
    _word_line_contact(cell, center, frame.wl_contact, frame.height)
    if tied:
        cell.box("li", center - 85, 0, center + 85, frame.wl_contact)
    else:
        _square(cell, "mcon", center, frame.wl_contact, HALF_MCON)
        cell.box("met1", center - VIA_PAD[0], frame.wl_contact - VIA_PAD[1], center + VIA_PAD[0],
                 frame.wl_contact + VIA_PAD[1])
        cell.label("met1", "WL", center, frame.wl_contact, pin=True)

    # Draw the vertical supplies and label the dummy's nets
    _supplies(cell, frame.height)
    cell.label("li", "DBL", OUTER_WIDTH + frame.n_contact, frame.height)
    cell.label("li", "DBLB", OUTER_WIDTH + frame.width - frame.n_contact, frame.height)
    cell.label("nwell", "VNW", OUTER_WIDTH + frame.width // 2, frame.height - 100)
    cell.label("pwell", "VPW", OUTER_WIDTH + frame.n0 - 60, frame.height // 2)
    return cell


def _draw_taps(cell, frame, x=0):
    """p+ taps under both n-diffusion columns and an n+ tap in the n-well column, with their wells,
    implants and the column's VSS and VDD vias."""
    w = frame.width

    # End each p+ tap so that its implant stays an implant space from the pull-ups' implant in the
    # rows beside the strip. Magic bridges a closer gap with psdm of its own, which reaches past
    # build/gds into the rows' nsdm.
    ptap_edge = frame.p0 - 2 * R["implant_enclose"] - R["implant_space"]
    nsdm_edge = frame.p0 + frame.sizes.pu_width + R["implant_enclose"]
    ntap = (nsdm_edge + R["implant_enclose"], w - nsdm_edge - R["implant_enclose"])
    implant_edge = frame.end + R["implant_enclose"]
    implant_top = TAP_HEIGHT - implant_edge

    def box(layer, x0, y0, x1, y1):
        cell.box(layer, x + min(x0, x1), y0, x + max(x0, x1), y1)

    # Draw the n-well column and implants, clear of the rows' implants at both edges
    box("nwell", frame.nwell, 0, w - frame.nwell, TAP_HEIGHT)
    for x0, x1 in ((0, nsdm_edge), (w, w - nsdm_edge)):
        box("psdm", x0, implant_edge, x1, implant_top)
    box("nsdm", nsdm_edge, implant_edge, w - nsdm_edge, implant_top)

    # Draw p+ taps, with two contacts where they fit, and the n+ tap with one
    edge_space = R["diff_space"] // 2
    for low, high in ((edge_space, ptap_edge), (w - ptap_edge, w - edge_space)):
        box("tap", low, PTAP_Y - TAP_HALF, high, PTAP_Y + TAP_HALF)
        centres = (low + 165, high - 165)
        if centres[1] - centres[0] < R["licon"] + R["licon_space"]:
            centres = (snap((low + high) / 2),)
        for cx in centres:
            box("licon", cx - HALF_LICON, PTAP_Y - HALF_LICON, cx + HALF_LICON, PTAP_Y + HALF_LICON)
    box("tap", ntap[0], NTAP_Y - TAP_HALF, ntap[1], NTAP_Y + TAP_HALF)
    box("licon", w // 2 - HALF_LICON, NTAP_Y - HALF_LICON, w // 2 + HALF_LICON, NTAP_Y + HALF_LICON)

    # Join the column's VSS and VDD lines to the rails
    for cx in (0, w):
        _via(cell, x + cx, VSS_STRAP)
        box("met2", cx - 130, 0, cx + 130, TAP_HEIGHT)
    _via(cell, x + w // 2, VDD_STRAP)
    box("met2", w // 2 - 130, 0, w // 2 + 130, TAP_HEIGHT)


def _tap_rails(cell, width, starts=None):
    """The VSS and VDD rails on met1 and the VPW and VNW rails on li, each from its start (0 unless
    starts names it) to width."""
    starts = starts or {}
    for layer, net, y, half in (("met1", "VSS", VSS_STRAP, RAIL), ("met1", "VDD", VDD_STRAP, RAIL),
                                ("li", "VPW", PTAP_Y, LI_RAIL), ("li", "VNW", NTAP_Y, LI_RAIL)):
        cell.box(layer, starts.get(net, 0), y - half, width, y + half)


def tap(frame):
    """One column of the tap strip, bit lines passing through on met2."""
    cell = Cell(f"sram_tap{frame.sizes.tag()}", frame.width, TAP_HEIGHT,
                ports=["BL", "BLB", "VDD", "VSS", "VPW", "VNW"])
    _draw_taps(cell, frame)
    _tap_rails(cell, frame.width)
    for net, cx in (("BL", frame.n_contact), ("BLB", frame.width - frame.n_contact)):
        cell.box("met2", cx - 130, 0, cx + 130, TAP_HEIGHT)
        cell.label("met2", net, cx, TAP_HEIGHT // 2, pin=True)
    cell.label("met1", "VSS", frame.width // 4, VSS_STRAP, pin=True)
    cell.label("met1", "VDD", frame.width // 4, VDD_STRAP, pin=True)
    cell.label("li", "VPW", frame.width // 4, PTAP_Y)
    cell.label("li", "VNW", frame.width // 2, NTAP_Y)
    return cell


def tap_end(frame):
    """The tap strip under the edge and strap columns: taps, rails, and the vertical supplies joined to them."""
    width = OUTER_WIDTH + frame.width + STRAP_WIDTH
    cell = Cell(f"sram_tapend{frame.sizes.tag()}", width, TAP_HEIGHT, ports=["VDD", "VSS", "VPW", "VNW"])
    _draw_taps(cell, frame, x=OUTER_WIDTH)
    tracks = SUPPLY_TRACKS
    starts = {net: tracks[net] - VIA_PAD[1] for net in ("VDD", "VSS")}
    starts.update({net: tracks[net] - 165 for net in ("VPW", "VNW")})
    _tap_rails(cell, width, starts)
    _supplies(cell, TAP_HEIGHT)

    # Join the outer supplies to their rails; the well rails are li, so they step up through mcon
    _via(cell, tracks["VDD"], VDD_STRAP)
    for net, y in (("VPW", PTAP_Y), ("VNW", NTAP_Y)):
        via_stack(cell, tracks[net], y)
    return cell
