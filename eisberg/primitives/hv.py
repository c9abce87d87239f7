"""Device strips, contact stacks and taps for the bias DAC, thick-oxide and thin."""
from dataclasses import dataclass

from eisberg.tech import RULES as R

NFET_HV = "sky130_fd_pr__nfet_g5v0d10v5"
PFET_HV = "sky130_fd_pr__pfet_g5v0d10v5"

HALF_LICON = R["licon"] // 2
HALF_MCON = R["mcon"] // 2
HALF_VIA = R["via"] // 2
HALF_VIA2 = R["via2"] // 2

# Contact rows: licon, its space to the gate, and the diffusion past it
CONTACT_TO_GATE = R["licon_gate_space"]
DIFF_ENCLOSE = 60
CONTACT_ROW = 2 * CONTACT_TO_GATE + R["licon"]
END_ROW = CONTACT_TO_GATE + R["licon"] + DIFF_ENCLOSE
SERIES_GAP = CONTACT_ROW
CONTACT_PITCH = 380

# Pads of each layer of a stack, half sizes (x, y), each holding the enclosures of the cut below and above it
LI_PAD = (HALF_LICON, HALF_LICON + 80)
MET1_PAD = (130, 160)
MET2_PAD = (160, 185)
MET3_PAD = (165, 165)
POLY_PAD = (HALF_LICON + 80, HALF_LICON + 80)
NPC_HALF = HALF_LICON + R["npc_enclose_licon"]

# Thick-oxide rules in nm (diff/tap.15b, 19 and 20, nwell.7, hvntm.3)
HV = {
    "ndiff_ptap_space": 370,
    "nwell_tap_ptap_space": 760,
    "nwell_enclose": 330,
    "nwell_dnwell_space": 4500,
    "marker_enclose": 185,
}

LAYER_ORDER = ("li", "met1", "met2", "met3")


def square(cell, layer, cx, cy, half):
    cell.box(layer, cx - half, cy - half, cx + half, cy + half)


def pad(cell, layer, cx, cy, half):
    cell.box(layer, cx - half[0], cy - half[1], cx + half[0], cy + half[1])


def stack(cell, x, y, top, bottom="li"):
    """Cuts and pads at one point from bottom up to top, each of li, met1, met2, met3."""
    pads = {"li": LI_PAD, "met1": MET1_PAD, "met2": MET2_PAD, "met3": MET3_PAD}
    cuts = {"met1": ("mcon", HALF_MCON), "met2": ("via", HALF_VIA), "met3": ("via2", HALF_VIA2)}
    layers = LAYER_ORDER[LAYER_ORDER.index(bottom):LAYER_ORDER.index(top) + 1]
    for index, layer in enumerate(layers):
        pad(cell, layer, x, y, pads[layer])
        if index:
            square(cell, cuts[layer][0], x, y, cuts[layer][1])


def contact(cell, x, y, top="li"):
    """A diffusion or tap contact with its stack up to top."""
    square(cell, "licon", x, y, HALF_LICON)
    stack(cell, x, y, top)


def poly_contact(cell, x, y, top="li"):
    """A poly contact: poly pad, licon, npc and the stack up to top."""
    pad(cell, "poly", x, y, POLY_PAD)
    square(cell, "npc", x, y, NPC_HALF)
    contact(cell, x, y, top)


def via2(cell, x, y):
    """A via from met2 to met3 with both pads."""
    stack(cell, x, y, "met3", bottom="met2")


def wire(cell, layer, x0, y0, x1, y1, half):
    """A straight wire of half width half between two points on one axis."""
    if x0 != x1 and y0 != y1:
        raise ValueError(f"{layer} wire from ({x0}, {y0}) to ({x1}, {y1}) is not straight")
    cell.box(layer, min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)


@dataclass(frozen=True)
class Row:
    """One row of a strip: 'contact' with its net and contact x positions, 'gate' with its net and
    length, or 'gap' with the net of the node between two series gates."""
    kind: str
    net: str
    length: int = 0
    xs: tuple = ()


def contact_row(net, *xs):
    return Row("contact", net, xs=tuple(xs))


def gate(net, length):
    return Row("gate", net, length)


def gap(net):
    return Row("gap", net)


def across(x0, x1, pitch=CONTACT_PITCH):
    """Contact x positions spread across a diffusion from x0 to x1."""
    inner = x1 - x0 - 2 * DIFF_ENCLOSE
    count = max(1, (inner - R["licon"]) // pitch + 1)
    first = x0 + (x1 - x0 - (count - 1) * pitch) // 2
    first -= first % R["grid"]
    return tuple(first + index * pitch for index in range(count))


def strip(cell, name, model, body, x0, x1, y0, rows, endcap=R["poly_endcap"], draw_contact=contact):
    """Draw one strip from y0 up and add its devices. Returns {row index: y of its centre}.

    Contacts reach li only, each drawn by draw_contact(cell, x, y); the caller routes them. Gates
    are drawn over the strip with their end caps, and the caller extends them to their contacts.
    """
    if rows[0].kind != "contact" or rows[-1].kind != "contact":
        raise ValueError(f"{name}: a strip begins and ends with a contact row")
    width = x1 - x0
    heights = []
    for index, row in enumerate(rows):
        if row.kind == "gate":
            heights.append(row.length)
        elif row.kind == "gap":
            heights.append(SERIES_GAP)
        elif index in (0, len(rows) - 1):
            heights.append(END_ROW)
        else:
            heights.append(CONTACT_ROW)

    # Place rows bottom up; an end row's contact sits its enclosure inside the diffusion
    centres, y = {}, y0
    for index, (row, height) in enumerate(zip(rows, heights)):
        if row.kind == "contact" and index == 0:
            centres[index] = y + DIFF_ENCLOSE + HALF_LICON
        elif row.kind == "contact" and index == len(rows) - 1:
            centres[index] = y + CONTACT_TO_GATE + HALF_LICON
        else:
            centres[index] = y + height // 2
        y += height
    cell.box("diff", x0, y0, x1, y)

    # Draw gates and contacts
    low = y0
    for index, (row, height) in enumerate(zip(rows, heights)):
        if row.kind == "gate":
            cell.box("poly", x0 - endcap, low, x1 + endcap, low + height)
        elif row.kind == "contact":
            for x in row.xs or across(x0, x1):
                draw_contact(cell, x, centres[index])
        low += height

    # Add a device for every gate, its terminals the nets of the rows on either side
    for index, row in enumerate(rows):
        if row.kind != "gate":
            continue
        below, above = rows[index - 1], rows[index + 1]
        lengths = [heights[index - 1], heights[index + 1]]
        areas = [width * length for length in lengths]
        perimeters = [2 * (width + length) for length in lengths]
        cell.device(f"{name}{index // 2}", model, above.net, row.net, below.net, body, width, row.length,
                    drain_area=areas[1], source_area=areas[0], drain_perimeter=perimeters[1],
                    source_perimeter=perimeters[0])
    return centres


def tap_row(cell, x0, x1, y, kind, top="met1", pitch=CONTACT_PITCH):
    """A horizontal p+ ('p') or n+ ('n') tap 0.41 um high, contacted across at pitch, with an li bar and its stack."""
    half = HALF_LICON + R["tap_enclose_licon"]
    cell.box("tap", x0, y - half, x1, y + half)
    implant = "psdm" if kind == "p" else "nsdm"
    enclose = R["implant_enclose"]
    cell.box(implant, x0 - enclose, y - half - enclose, x1 + enclose, y + half + enclose)
    xs = across(x0 + R["tap_enclose_licon"] - DIFF_ENCLOSE, x1 - R["tap_enclose_licon"] + DIFF_ENCLOSE, pitch)
    for x in xs:
        square(cell, "licon", x, y, HALF_LICON)
    cell.box("li", x0, y - HALF_LICON, x1, y + HALF_LICON)
    if top != "li":
        for x in xs:
            square(cell, "mcon", x, y, HALF_MCON)
        cell.box("met1", x0, y - MET1_PAD[1], x1, y + MET1_PAD[1])
    return xs
