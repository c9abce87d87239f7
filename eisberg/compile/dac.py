"""Bias DAC compiler: the resistor string, its enables, switch tree, level shifters and input inverters."""
import sys
from dataclasses import dataclass
from functools import cached_property

from eisberg.compile import strings
from eisberg.model import Cell
from eisberg.primitives import hv
from eisberg.primitives.dnwell import draw_dnwell
from eisberg.primitives.hv import (HV, NFET_HV, PFET_HV, contact_row, gap, gate, poly_contact, stack, strip, tap_row,
                                   via2, wire)
from eisberg.primitives.resistors import DEFAULT_LENGTH, RING_WIDTH, _Drawing, check, res_string, tap_name
from eisberg.tech import NFET, PFET, RULES as R

# Device sizes in nm (doc/dac.rst gives the reason for each)
SWITCH = (1120, 1000)
ENABLE = (8000, 1000)
LATCH = (420, 4000)
PAIR = (4000, 1000)
NAND_N = (1000, 1000)
NAND_P = (1000, 1000)
INVERTER_N = (420, 500)
INVERTER_P = (840, 500)

# Bands and strips, in nm
BAND = 5000
JOG = -700
LOW_GATE = 785
HIGH_GATE = 2065
LOW_ROW = 145
MIDDLE_ROW = 1425
HIGH_ROW = 2705
STRIP_HEIGHT = 2850
BUS_PITCH = 700
TAP_HALF = hv.HALF_LICON + R["tap_enclose_licon"]
MET2_HALF = 130
MET3_HALF = 150
MET1_HALF = 130
NAND_GAP = 1400
TAP_PITCH = 1000

# Strips of one tree level in one cell, which keeps each file under the file check's 50 KB
TREE_PART = 8


@dataclass
class Geometry:
    """Every coordinate of one DAC that more than one cell uses."""
    bits: int
    length: int

    @cached_property
    def taps(self):
        return 2 ** self.bits

    @cached_property
    def string(self):
        return _Drawing(self.taps - 1, self.length)

    def column(self, index):
        return self.string.centre(index)

    def tap_column(self, tap):
        """The column on which tap tap leaves the string: tap t on column 2^bits - t."""
        return self.taps - tap

    # Columns of the tree: level 0 holds the taps
    def node_column(self, level, index):
        if level == 0:
            return self.tap_column(index)
        return self.node_column(level - 1, 2 * index + 1) + 1

    def left_column(self, level, index):
        return self.node_column(level - 1, 2 * index + 1)

    def right_input_column(self, level, index):
        return self.node_column(level - 1, 2 * index)

    def node_name(self, level, index):
        if level == 0:
            return tap_name(index, self.taps - 1)
        if level == self.bits:
            return "OUT"
        return f"N{level}_{index}"

    # Heights
    @cached_property
    def island_bottom(self):
        return self.string.top + RING_WIDTH + 1050

    @cached_property
    def ring_tap_y(self):
        return self.island_bottom + 635

    @cached_property
    def bottom_ptap_y(self):
        return self.ring_tap_y + TAP_HALF + HV["nwell_tap_ptap_space"] + TAP_HALF

    def band(self, level):
        """The base of the band of level (1 up)."""
        return self.island_bottom + 2600 + (level - 1) * BAND

    @cached_property
    def nand_height(self):
        return 2 * hv.END_ROW + self.bits * NAND_N[1] + (self.bits - 1) * hv.CONTACT_ROW

    @cached_property
    def nand_low(self):
        return self.band(self.bits + 1)

    @cached_property
    def nand_high(self):
        return self.nand_low + self.nand_height + NAND_GAP

    def nand_gate_y(self, base, index):
        return base + hv.END_ROW + NAND_N[1] // 2 + index * (NAND_N[1] + hv.CONTACT_ROW)

    def nand_out_y(self, base):
        return base + self.nand_height - hv.CONTACT_TO_GATE - hv.HALF_LICON

    @cached_property
    def enable_high_top(self):
        return self.nand_out_y(self.nand_high) + ENABLE[1] // 2 + hv.END_ROW

    @cached_property
    def top_ptap_y(self):
        return self.enable_high_top + HV["ndiff_ptap_space"] + TAP_HALF

    @cached_property
    def dnwell(self):
        inner_top = self.top_ptap_y + TAP_HALF + 130
        inner_left = self.left_ptap[0] - 130
        inner_right = self.right_ptap[1] + 190
        inside = R["nwell_inside_dnwell"]
        return (inner_left - inside, self.island_bottom + R["nwell_past_dnwell"], inner_right + inside,
                inner_top + inside)

    # Widths
    @cached_property
    def tree_left(self):
        return self.column(1) - 145

    @cached_property
    def left_ptap(self):
        right = self.tree_left - HV["ndiff_ptap_space"]
        return right - 2 * TAP_HALF, right

    @cached_property
    def gate_contact_x(self):
        return self.column(self.taps) + 565

    @cached_property
    def latch_x(self):
        base = self.gate_contact_x
        return (base + 700, base + 700 + LATCH[0]), base + 1700, (base + 2300, base + 2300 + LATCH[0])

    @cached_property
    def nand_x(self):
        base = self.gate_contact_x
        return (base + 1200, base + 1200 + NAND_N[0]), base + 2850

    @cached_property
    def right_ptap(self):
        left = self.gate_contact_x + 3200
        return left, left + 2 * TAP_HALF

    def bus_x(self, index):
        return self.gate_contact_x + 4200 + index * BUS_PITCH

    @cached_property
    def pwell_nwell_x(self):
        """Left edge of the pfets' n-well, the kit's space from the dnwell (nwell.7) and clear of the bus."""
        return max(self.dnwell[2] + HV["nwell_dnwell_space"], self.bus_x(2 * self.bits - 1) - 800)

    @cached_property
    def ntap_x(self):
        left = self.pwell_nwell_x + 400
        return left, left + 2 * TAP_HALF

    @cached_property
    def pfet_x(self):
        left = self.pwell_nwell_x + 1270
        return left, left + PAIR[0]

    @cached_property
    def pfet_jog_x(self):
        return self.pfet_x[0] + 200

    @cached_property
    def pair_gate_x(self):
        return self.pfet_x[1] + 600

    @cached_property
    def nand_pfet_gate_x(self):
        return self.pfet_x[0] + NAND_P[0] + 500

    @cached_property
    def nwell(self):
        return (self.pwell_nwell_x, self.band(1) - 330, self.pfet_x[1] + HV["nwell_enclose"],
                self.nand_high + self.nand_height + 330)

    @cached_property
    def marker(self):
        """The thick-oxide marker over the island and the pfets' n-well and gate contacts."""
        outer = R["nwell_past_dnwell"]
        x0, y0, _, y1 = self.dnwell
        return x0 - outer, y0 - outer, self.pair_gate_x + 300, y1 + outer

    @cached_property
    def inverter_x(self):
        left = self.marker[2] + 2000
        return {"nwell": (left, left + 2370), "ntap": (left + 180, left + 590), "contact": left + 1000,
                "pfet": (left + 1350, left + 1350 + INVERTER_P[0]), "nfet": (left + 2710, left + 2710 + INVERTER_N[0]),
                "ptap": (left + 3400, left + 3810)}

    @cached_property
    def right_edge(self):
        return self.inverter_x["ptap"][1] + 300

    # Left side lines
    @cached_property
    def vlo_x(self):
        return self.dnwell[0] - R["nwell_past_dnwell"] - 600

    @cached_property
    def vss_x(self):
        return self.vlo_x - 700


def _cover(cell, x0, y0, x1, y1, well=False):
    """The n+ or p+ implant, thick-oxide marker and n tip implant or n-well over one cell's devices.

    Magic reads each cell alone, so a cell carries the layers that decide its devices' kind.
    """
    enclose, implant = HV["marker_enclose"], R["implant_enclose"]
    if well:
        reach = HV["nwell_enclose"]
        cell.box("psdm", x0 - implant, y0 - implant, x1 + implant, y1 + implant)
        cell.box("nwell", x0 - reach, y0 - reach, x1 + reach, y1 + reach)
        cell.box("hvi", x0 - reach, y0 - reach, x1 + reach, y1 + reach)
    else:
        cell.box("nsdm", x0 - implant, y0 - implant, x1 + implant, y1 + implant)
        cell.box("hvi", x0 - enclose, y0 - enclose, x1 + enclose, y1 + enclose)
        cell.box("hvntm", x0 - enclose, y0 - enclose, x1 + enclose, y1 + enclose)


def _tree_level(name, geo, level, indices):
    """Strips of one level of the switch tree, for the pairs of nodes below named by indices, with
    their gate lines and the met3 of their inputs from the level below. The part that holds pair 0,
    the rightmost, draws the gate lines' contacts."""
    base = geo.band(level)
    inputs = [geo.node_name(level - 1, index) for pair_index in indices for index in (2 * pair_index, 2 * pair_index + 1)]
    outputs = [geo.node_name(level, index) for index in indices]
    cell = Cell(name, 0, 0, ports=inputs + outputs + [f"S{level - 1}", f"SN{level - 1}", "VNEG"])
    low, high = base + LOW_ROW, base + HIGH_ROW
    middle = base + MIDDLE_ROW
    lefts = []
    for index in indices:
        left = geo.column(geo.left_column(level, index))
        right = left + (geo.column(2) - geo.column(1))
        lefts.append(left)
        x0, x1 = left - 145, right + 145
        rows = [contact_row(geo.node_name(level - 1, 2 * index), right), gate(f"SN{level - 1}", SWITCH[1]),
                contact_row(geo.node_name(level, index), right), gate(f"S{level - 1}", SWITCH[1]),
                contact_row(geo.node_name(level - 1, 2 * index + 1), left)]
        strip(cell, f"M{index}_", NFET_HV, "VNEG", x0, x1, base, rows)

        # Stack the contacts to met3
        stack(cell, right, low, "met3")
        stack(cell, right, middle, "met3")
        stack(cell, left, high, "met3")

        # Bring both inputs up on met3, the right one through a met2 jog above level 1
        source = geo.column(geo.right_input_column(level, index))
        start = geo.band(level - 1) + MIDDLE_ROW if level > 1 else geo.string.top_track()
        if level == 1:
            wire(cell, "met3", right, start, right, low, MET3_HALF)
            wire(cell, "met3", left, start, left, high, MET3_HALF)
        else:
            jog = base + JOG
            wire(cell, "met3", source, start, source, jog, MET3_HALF)
            via2(cell, source, jog)
            wire(cell, "met2", source, jog, right, jog, MET2_HALF)
            via2(cell, right, jog)
            wire(cell, "met3", right, jog, right, low, MET3_HALF)
            wire(cell, "met3", left, start, left, high, MET3_HALF)

    # Draw the gate lines on to the contacts, SN low and S high
    for y in (base + LOW_GATE, base + HIGH_GATE):
        half = SWITCH[1] // 2
        cell.box("poly", min(lefts) - 145 - R["poly_endcap"], y - half, geo.gate_contact_x, y + half)
        if 0 in indices:
            poly_contact(cell, geo.gate_contact_x, y, "met2")

    # Cover the part on to the next part's strips at its right, so that the two join in one rectangle
    right_edge = max(lefts) + (geo.column(2) - geo.column(1)) + 145
    if min(indices) > 0:
        right_edge = geo.column(geo.left_column(level, min(indices) - 1)) - 145
    _cover(cell, min(lefts) - 145, base, right_edge, base + STRIP_HEIGHT)
    return cell


def latch(name, geo, size=LATCH):
    """One shifter's cross-coupled nfet pair on VNEG, drawn at its band's base 0."""
    cell = Cell(name, 0, 0, ports=["S", "SN", "VNEG"])
    (a0, _), contact_x, (b0, _) = geo.latch_x
    width, length = size
    a1, b1 = a0 + width, b0 + width
    for label, (x0, x1), drain, gate_net, gate_y in (("A", (a0, a1), "S", "SN", LOW_GATE),
                                                      ("B", (b0, b1), "SN", "S", HIGH_GATE)):
        rows = [contact_row("VNEG"), gate(gate_net, length), contact_row(drain)]
        centres = strip(cell, f"M{label}", NFET_HV, "VNEG", x0, x1, 0, rows)
        x = (x0 + x1) // 2
        top = centres[2]

        # Reach the gate to its contact between the strips
        poly_contact(cell, contact_x, gate_y, "met2")
        reach = hv.POLY_PAD[1]
        if x1 < contact_x:
            cell.box("poly", x1, gate_y - reach, contact_x, gate_y + reach)
        else:
            cell.box("poly", contact_x, gate_y - reach, x0, gate_y + reach)

        # Take the drain to its line on met2, and the source to the tap column on li
        stack(cell, x, top, "met1")
        line_y = HIGH_GATE if drain == "S" else LOW_GATE
        wire(cell, "met1", x, top, x, line_y, MET1_HALF)
        stack(cell, x, line_y, "met2", bottom="met1")
        cell.box("li", x - hv.HALF_LICON, centres[0] - hv.HALF_LICON, geo.right_ptap[0] + TAP_HALF,
                 centres[0] + hv.HALF_LICON)

    _cover(cell, a0, 0, b1, hv.END_ROW * 2 + length)

    # Reach the implants up to the next band's latch, where Magic would bridge the gap with its own
    enclose, implant = HV["marker_enclose"], R["implant_enclose"]
    top = hv.END_ROW * 2 + length
    if top + 2 * enclose < BAND:
        cell.box("hvntm", a0 - enclose, top, b1 + enclose, BAND - enclose)
        cell.box("nsdm", a0 - implant, top, b1 + implant, BAND - implant)
    return cell


def pair(name, geo, size=PAIR):
    """One shifter's pfet pair from VDD, its inputs B and BN, drawn at its band's base 0."""
    cell = Cell(name, 0, 0, ports=["S", "SN", "B", "BN", "VDD"])
    x0 = geo.pfet_x[0]
    x1 = x0 + size[0]
    rows = [contact_row("SN"), gate("B", size[1]), contact_row("VDD"), gate("BN", size[1]), contact_row("S")]
    centres = strip(cell, "M", PFET_HV, "VDD", x0, x1, 0, rows)

    # Join each contact row on met1
    for index in (0, 2, 4):
        for x in hv.across(x0, x1):
            stack(cell, x, centres[index], "met1")
        wire(cell, "met1", hv.across(x0, x1)[0], centres[index], hv.across(x0, x1)[-1], centres[index],
             hv.MET1_PAD[1])

    # Bring SN and S from their lines down and up to the rows, and VDD out to the tap column
    jog = geo.pfet_jog_x
    for line_y, row_y in ((LOW_GATE, centres[0]), (HIGH_GATE, centres[4])):
        stack(cell, jog, line_y, "met2", bottom="met1")
        wire(cell, "met1", jog, line_y, jog, row_y, MET1_HALF)
    wire(cell, "met1", geo.ntap_x[0], centres[2], x0 + 300, centres[2], MET1_HALF)

    # Reach both gates right to their contacts
    for y in (LOW_GATE, HIGH_GATE):
        cell.box("poly", x1, y - hv.POLY_PAD[1], geo.pair_gate_x, y + hv.POLY_PAD[1])
        poly_contact(cell, geo.pair_gate_x, y, "met2")
    _cover(cell, x0, 0, x1, centres[4] + hv.END_ROW - hv.CONTACT_TO_GATE - hv.HALF_LICON, well=True)
    return cell


def inverter(name, geo):
    """A thin-oxide inverter, B in and BN out, its gate at the height of the B line."""
    cell = Cell(name, 0, 0, ports=["B", "BN", "VDD", "VSS"])
    places = geo.inverter_x
    length = INVERTER_N[1]
    low = LOW_GATE - length // 2 - hv.END_ROW
    for label, model, (x0, x1), rail, body in (("P", PFET, places["pfet"], "VDD", "VDD"),
                                               ("N", NFET, places["nfet"], "VSS", "VSS")):
        x = (x0 + x1) // 2
        rows = [contact_row(rail, x), gate("B", length), contact_row("BN", x)]
        centres = strip(cell, f"M{label}", model, body, x0, x1, low, rows)
        stack(cell, x, centres[0], "met1")
        stack(cell, x, centres[2], "met1")
        implant = "psdm" if model == PFET else "nsdm"
        top = low + 2 * hv.END_ROW + length
        cell.box(implant, x0 - R["implant_enclose"], low - R["implant_enclose"], x1 + R["implant_enclose"],
                 top + R["implant_enclose"])
        if model == PFET:
            reach = R["nwell_enclose_pdiff"]
            cell.box("nwell", x0 - reach, low - reach, x1 + reach, top + reach)

    # Join the gate to its contact left of the pfet, and the drains on met1 up to the BN line
    contact_x = places["contact"]
    cell.box("poly", contact_x, LOW_GATE - length // 2, places["nfet"][1], LOW_GATE + length // 2)
    poly_contact(cell, contact_x, LOW_GATE, "met2")
    out_y = LOW_GATE + length // 2 + hv.CONTACT_TO_GATE + hv.HALF_LICON
    pmid, nmid = sum(places["pfet"]) // 2, sum(places["nfet"]) // 2
    wire(cell, "met1", pmid, out_y, nmid, out_y, MET1_HALF)
    wire(cell, "met1", nmid, out_y, nmid, HIGH_GATE, MET1_HALF)
    stack(cell, nmid, HIGH_GATE, "met2", bottom="met1")

    # Take each source down and out to its tap column
    rail_y = low + hv.DIFF_ENCLOSE + hv.HALF_LICON
    below = rail_y - 600
    wire(cell, "met1", pmid, rail_y, pmid, below, MET1_HALF)
    wire(cell, "met1", places["ntap"][0], below, pmid, below, MET1_HALF)
    wire(cell, "met1", nmid, rail_y, places["ptap"][1], rail_y, MET1_HALF)
    return cell


def _nand(name, geo, inputs):
    """The decoding gate of one enable: series nfets to VNEG, gates from the bottom up in order."""
    cell = Cell(name, 0, 0, ports=[f"I{index}" for index in range(inputs)] + ["Y", "VNEG"])
    x0, x1 = geo.nand_x[0]
    x = (x0 + x1) // 2
    rows = [contact_row("VNEG", x)]
    for index in range(inputs):
        rows.append(gate(f"I{index}", NAND_N[1]))
        rows.append(gap(f"X{index}") if index < inputs - 1 else contact_row("Y", x))
    centres = strip(cell, "M", NFET_HV, "VNEG", x0, x1, 0, rows)

    # Take the source to the tap column on li and the output up to met2
    cell.box("li", x - hv.HALF_LICON, centres[0] - hv.HALF_LICON, geo.right_ptap[0] + TAP_HALF,
             centres[0] + hv.HALF_LICON)
    stack(cell, x, centres[len(rows) - 1], "met2")

    # Reach every gate right to its contact
    contact_x = geo.nand_x[1]
    for index in range(inputs):
        y = geo.nand_gate_y(0, index)
        cell.box("poly", x1, y - hv.POLY_PAD[1], contact_x, y + hv.POLY_PAD[1])
        poly_contact(cell, contact_x, y, "met2")
    _cover(cell, x0, 0, x1, geo.nand_height)

    # Widen the implants to the latches' below, so that the two join in one rectangle
    (a0, _), _, (b0, _) = geo.latch_x
    b1 = b0 + LATCH[0]
    enclose, implant = HV["marker_enclose"], R["implant_enclose"]
    cell.box("hvntm", a0 - enclose, -enclose, b1 + enclose, geo.nand_height + enclose)
    cell.box("nsdm", a0 - implant, -implant, b1 + implant, geo.nand_height + implant)
    return cell


def _nand_pfets(name, geo, inputs):
    """The decoding gate's parallel pfets from VDD, gates aligned with the nfets'."""
    cell = Cell(name, 0, 0, ports=[f"I{index}" for index in range(inputs)] + ["Y", "VDD"])
    x0 = geo.pfet_x[0]
    x1 = x0 + NAND_P[0]
    vdd_x, out_x = x0 + 200, x1 - 200
    rows = [contact_row("Y", out_x)]
    for index in range(inputs):
        rows.append(gate(f"I{index}", NAND_P[1]))
        net = "VDD" if index % 2 == 0 else "Y"
        rows.append(contact_row(net, vdd_x if net == "VDD" else out_x))
    centres = strip(cell, "M", PFET_HV, "VDD", x0, x1, 0, rows)

    # Join the outputs on met1 up to the output line, and the supply rows on met1 out to the tap column
    outs = [centres[index] for index, row in enumerate(rows) if row.kind == "contact" and row.net == "Y"]
    supplies = [centres[index] for index, row in enumerate(rows) if row.kind == "contact" and row.net == "VDD"]
    for y in outs:
        stack(cell, out_x, y, "met1")
    top = geo.nand_out_y(0)
    wire(cell, "met1", out_x, min(outs), out_x, top, MET1_HALF)
    stack(cell, out_x, top, "met2", bottom="met1")
    for y in supplies:
        stack(cell, vdd_x, y, "met1")
        wire(cell, "met1", geo.ntap_x[0], y, vdd_x, y, MET1_HALF)

    # Reach every gate right to its contact
    contact_x = geo.nand_pfet_gate_x
    for index in range(inputs):
        y = geo.nand_gate_y(0, index)
        cell.box("poly", x1, y - hv.POLY_PAD[1], contact_x, y + hv.POLY_PAD[1])
        poly_contact(cell, contact_x, y, "met2")
    _cover(cell, x0, 0, x1, geo.nand_height, well=True)
    return cell


def _enable(name, geo):
    """A string enable of 8/1 um, D below and S above, its gate contact at the right."""
    cell = Cell(name, 0, 0, ports=["D", "G", "S", "VNEG"])
    x0 = geo.tree_left
    x1 = x0 + ENABLE[0]
    rows = [contact_row("D"), gate("G", ENABLE[1]), contact_row("S")]
    centres = strip(cell, "M", NFET_HV, "VNEG", x0, x1, -(hv.END_ROW + ENABLE[1] // 2), rows)
    xs = hv.across(x0, x1)
    for index in (0, 2):
        for x in xs:
            stack(cell, x, centres[index], "met1")
        wire(cell, "met1", xs[0], centres[index], xs[-1], centres[index], hv.MET1_PAD[1])
    contact_x = x1 + 600
    cell.box("poly", x1, -hv.POLY_PAD[1], contact_x, hv.POLY_PAD[1])
    poly_contact(cell, contact_x, 0, "met2")
    bottom = -(hv.END_ROW + ENABLE[1] // 2)
    _cover(cell, x0, bottom, x1, bottom + 2 * hv.END_ROW + ENABLE[1])
    return cell, centres


def _island(name, geo):
    """The dnwell and its n-well ring on VSS with the ring's n+ taps, the pfets' n-well with its n+
    tap column, the inverters' n-well and tap columns, and the thick-oxide marker."""
    cell = Cell(name, 0, 0, ports=["VSS", "VDD"])
    x0, _, x1, _ = geo.dnwell
    draw_dnwell(cell, geo.dnwell)

    # Tap the ring along its bottom on VSS
    outer = R["nwell_past_dnwell"]
    tap_row(cell, x0 - outer + 430, x1 + outer - 430, geo.ring_tap_y, "n", pitch=TAP_PITCH)

    # Draw the pfets' n-well with its n+ tap column on VDD
    nx0, ny0, nx1, ny1 = geo.nwell
    cell.box("nwell", nx0, ny0, nx1, ny1)
    _tap_column(cell, geo.ntap_x[0], geo.ntap_x[1], ny0 + 330 + TAP_HALF, ny1 - 330 - TAP_HALF, "n")
    cell.box("hvi", *geo.marker)

    # Draw the inverters' n-well with its n+ tap column on VDD, and their p+ tap column on VSS
    places = geo.inverter_x
    low, high = geo.band(1) - 700, geo.band(geo.bits) + 2000
    cell.box("nwell", places["nwell"][0], low, places["nwell"][1], high)
    ends = (low + R["nwell_enclose_ntap"] + TAP_HALF, high - R["nwell_enclose_ntap"] - TAP_HALF)
    _tap_column(cell, *places["ntap"], *ends, "n")
    _tap_column(cell, *places["ptap"], *ends, "p")
    return cell


def _pwell_taps(name, geo):
    """The p+ taps on VNEG around the inside of the ring: bottom and top rows, left and right columns."""
    cell = Cell(name, 0, 0, ports=["VNEG"])
    left, right = geo.left_ptap, geo.right_ptap
    tap_row(cell, left[0], right[1], geo.bottom_ptap_y, "p", pitch=TAP_PITCH)
    tap_row(cell, left[0], right[1], geo.top_ptap_y, "p", pitch=TAP_PITCH)
    # Cross the tree between its bands, which keeps every nfet of a wide tree within 15 um of a tap (LU.2.1)
    rows = [geo.band(level) - 1500 for level in range(2, geo.bits + 1)]
    for y in rows:
        tap_row(cell, left[0], geo.gate_contact_x - 600, y, "p", pitch=2000)
    for x0, x1 in (left, right):
        _tap_column(cell, x0, x1, geo.bottom_ptap_y, geo.top_ptap_y, "p", rows)
    cell.box("hvi", *geo.marker)
    cell.label("li", "VNEG", sum(right) // 2, geo.bottom_ptap_y)
    return cell


def _tap_column(cell, x0, x1, y0, y1, kind, rows=()):
    """A vertical tap from y0 to y1, contacted along but clear of the tap rows at rows, with li and met1."""
    cell.box("tap", x0, y0 - TAP_HALF, x1, y1 + TAP_HALF)
    implant = "psdm" if kind == "p" else "nsdm"
    enclose = R["implant_enclose"]
    cell.box(implant, x0 - enclose, y0 - TAP_HALF - enclose, x1 + enclose, y1 + TAP_HALF + enclose)
    x = (x0 + x1) // 2

    # Keep the contacts a pitch from the column's ends, where a row of taps may cross it
    for y in range(y0 + 1000, y1 - 500, 2000):
        if any(abs(y - row) < 2 * TAP_HALF for row in rows):
            continue
        hv.square(cell, "licon", x, y, hv.HALF_LICON)
        hv.square(cell, "mcon", x, y, hv.HALF_MCON)
    reach = hv.HALF_LICON + 80
    cell.box("li", x - hv.HALF_LICON, y0 - reach, x + hv.HALF_LICON, y1 + reach)
    cell.box("met1", x - MET1_HALF, y0 - hv.MET1_PAD[1], x + MET1_HALF, y1 + hv.MET1_PAD[1])


def dac(bits=5, length=DEFAULT_LENGTH):
    """The DAC dac_Nb with ports B0 .. B(N-1), OUT, VDD, VSS and VNEG."""
    check(bits, length)
    geo = Geometry(bits, length)
    name = f"dac_{bits}b" + ("" if length == DEFAULT_LENGTH else f"_l{length}")
    ports = [f"B{index}" for index in range(bits)] + ["OUT", "VDD", "VSS", "VNEG"]
    top = Cell(name, geo.right_edge, geo.marker[3], ports=ports)

    # Place the string
    string = res_string(bits, length)
    taps = [tap_name(index, geo.taps - 1) for index in range(geo.taps)]
    top.add("string", string, 0, 0, **{tap: tap for tap in taps}, VSUB="VSS")

    # Place the island, the tree and each bit's shifter and inverter
    top.add("island", _island(f"{name}_island", geo), 0, 0, VSS="VSS", VDD="VDD")
    top.add("taps", _pwell_taps(f"{name}_taps", geo), 0, 0, VNEG="VNEG")
    for level in range(1, bits + 1):
        count = geo.taps >> level
        parts = [list(range(start, min(start + TREE_PART, count))) for start in range(0, count, TREE_PART)]
        for part, indices in enumerate(parts):
            suffix = f"_{part}" if len(parts) > 1 else ""
            cell = _tree_level(f"{name}_level{level}{suffix}", geo, level, indices)
            top.add(f"level{level}{suffix}", cell, 0, 0, **{port: port for port in cell.ports})
    shifter = {"latch": latch(f"{name}_latch", geo), "pair": pair(f"{name}_pair", geo),
               "inverter": inverter(f"{name}_inverter", geo)}
    for bit in range(bits):
        y = geo.band(bit + 1)
        top.add(f"latch{bit}", shifter["latch"], 0, y, S=f"S{bit}", SN=f"SN{bit}", VNEG="VNEG")
        top.add(f"pair{bit}", shifter["pair"], 0, y, S=f"S{bit}", SN=f"SN{bit}", B=f"B{bit}", BN=f"BN{bit}", VDD="VDD")
        top.add(f"inverter{bit}", shifter["inverter"], 0, y, B=f"B{bit}", BN=f"BN{bit}", VDD="VDD", VSS="VSS")

    # Place the enables' decoding gates and the enables
    nand, nand_pfets = _nand(f"{name}_nand", geo, bits), _nand_pfets(f"{name}_nandp", geo, bits)
    enable, centres = _enable(f"{name}_enable", geo)
    for gate_name, base, signal, out in (("low", geo.nand_low, "S", "ENL"), ("high", geo.nand_high, "SN", "ENH")):
        nets = {f"I{index}": f"{signal}{index}" for index in range(bits)}
        top.add(f"nand_{gate_name}", nand, 0, base, **nets, Y=out, VNEG="VNEG")
        top.add(f"nandp_{gate_name}", nand_pfets, 0, base, **nets, Y=out, VDD="VDD")
    top.add("enable_low", enable, 0, geo.nand_out_y(geo.nand_low), D="VLO", G="ENL", S="VSS", VNEG="VNEG")
    top.add("enable_high", enable, 0, geo.nand_out_y(geo.nand_high), D="VHI", G="ENH", S="VNEG", VNEG="VNEG")

    wires = _wires(f"{name}_wires", geo, centres)
    top.add("wires", wires, 0, 0, **{port: port for port in wires.ports})
    _labels(top, geo, taps)
    return top


def _wires(name, geo, enable_rows):
    """The block's long wires: the taps' extensions, VLO, VHI, the bus, the shifters' lines, the
    enables' lines, OUT and the supplies."""
    bits = geo.bits
    ports = ["VLO", "VHI", "VSS", "VNEG", "VDD", "OUT", "ENL", "ENH"]
    ports += [f"{kind}{bit}" for bit in range(bits) for kind in ("S", "SN", "B", "BN")]
    cell = Cell(name, 0, 0, ports=ports)
    string = geo.string

    # Bring VLO from its pad along the string's bottom channel to the tree's last column, and out
    # left of the string up to its enable
    pad_x, pad_y = string.centre(1), string.bottom_track(0)
    last = geo.column(geo.taps)
    wire(cell, "met2", geo.vlo_x, pad_y, last, pad_y, MET2_HALF)
    for x in (geo.vlo_x, last):
        hv.pad(cell, "met2", x, pad_y, (185, 140))
        hv.square(cell, "via2", x, pad_y, hv.HALF_VIA2)
        hv.pad(cell, "met3", x, pad_y, hv.MET3_PAD)
    wire(cell, "met3", last, pad_y, last, string.top_track(), MET3_HALF)
    low_enable = geo.nand_out_y(geo.nand_low)
    vlo_row = low_enable + enable_rows[0]
    wire(cell, "met3", geo.vlo_x, pad_y, geo.vlo_x, vlo_row, MET3_HALF)
    via2(cell, geo.vlo_x, vlo_row)
    wire(cell, "met2", geo.vlo_x, vlo_row, geo.tree_left + 700, vlo_row, MET2_HALF)
    stack(cell, geo.tree_left + 700, vlo_row, "met2", bottom="met1")

    # Take VHI up from its pad, past the tree, to its enable
    vhi_x, top_track = string.centre(1), string.top_track()
    via2(cell, vhi_x, top_track)
    high_enable = geo.nand_out_y(geo.nand_high)
    vhi_row = high_enable + enable_rows[0]
    wire(cell, "met3", vhi_x, geo.band(1) + HIGH_ROW, vhi_x, vhi_row, MET3_HALF)
    stack(cell, vhi_x, vhi_row, "met3", bottom="met1")

    # Join the VLO enable's far row to VSS on the left, and the VHI enable's to the top taps
    vss_row = low_enable + enable_rows[2]
    ring_y = string.top + RING_WIDTH // 2
    stack(cell, geo.tree_left + 700, vss_row, "met2", bottom="met1")
    wire(cell, "met2", geo.vss_x, vss_row, geo.tree_left + 700, vss_row, MET2_HALF)
    via2(cell, geo.vss_x, vss_row)
    wire(cell, "met3", geo.vss_x, ring_y, geo.vss_x, vss_row, MET3_HALF)
    via2(cell, geo.vss_x, geo.ring_tap_y)

    # Tie the string's guard ring to VSS at its top left corner
    via2(cell, geo.vss_x, ring_y)
    wire(cell, "met2", geo.vss_x, ring_y, -RING_WIDTH // 2, ring_y, MET2_HALF)
    stack(cell, -RING_WIDTH // 2, ring_y, "met2")
    vneg_row = high_enable + enable_rows[2]
    wire(cell, "met1", geo.tree_left + 300, vneg_row, geo.tree_left + 300, geo.top_ptap_y, MET1_HALF)

    # Run VSS along the ring's taps to the inverters' tap column, with vias onto both
    ring_left = geo.dnwell[0] - R["nwell_past_dnwell"] + 430
    ring_right = geo.dnwell[2] + R["nwell_past_dnwell"] - 430
    ptap = geo.inverter_x["ptap"]
    wire(cell, "met2", geo.vss_x, geo.ring_tap_y, sum(ptap) // 2, geo.ring_tap_y, MET2_HALF)
    for x in range(ring_left + 500, ring_right - 300, 4000):
        stack(cell, x, geo.ring_tap_y, "met2", bottom="met1")
    stack(cell, sum(ptap) // 2, geo.ring_tap_y, "met2", bottom="met1")
    wire(cell, "met1", sum(ptap) // 2, geo.ring_tap_y, sum(ptap) // 2, geo.band(1), MET1_HALF)

    # Join the pfets' and the inverters' n+ tap columns to VDD below the bands
    vdd_y = geo.band(1) - 1000
    ntap, lv_ntap = geo.ntap_x, geo.inverter_x["ntap"]
    wire(cell, "met2", sum(ntap) // 2, vdd_y, sum(lv_ntap) // 2, vdd_y, MET2_HALF)
    for x in (sum(ntap) // 2, sum(lv_ntap) // 2):
        stack(cell, x, vdd_y, "met2", bottom="met1")
        wire(cell, "met1", x, vdd_y, x, geo.band(1), MET1_HALF)

    # Run each bit's S and SN from the tree's gate contacts to the pfets, tapping the bus
    for bit in range(bits):
        base = geo.band(bit + 1)
        for index, (net, y) in enumerate(((f"S{bit}", base + HIGH_GATE), (f"SN{bit}", base + LOW_GATE))):
            wire(cell, "met2", geo.gate_contact_x, y, geo.pfet_jog_x, y, MET2_HALF)
            bus = geo.bus_x(2 * bit + index)
            via2(cell, bus, y)
            target = geo.nand_gate_y(geo.nand_high if net.startswith("SN") else geo.nand_low, bit)
            wire(cell, "met3", bus, y, bus, target, MET3_HALF)
            via2(cell, bus, target)

        # Run B and BN from the pfets' gates to the inverter and the port
        wire(cell, "met2", geo.pair_gate_x, base + LOW_GATE, geo.right_edge - 200, base + LOW_GATE, MET2_HALF)
        wire(cell, "met2", geo.pair_gate_x, base + HIGH_GATE, sum(geo.inverter_x["nfet"]) // 2, base + HIGH_GATE,
             MET2_HALF)

    # Feed each decoding gate's inputs on met2 from the nfets' contacts to the pfets'
    for base in (geo.nand_low, geo.nand_high):
        for index in range(bits):
            y = geo.nand_gate_y(base, index)
            wire(cell, "met2", geo.nand_x[1], y, geo.nand_pfet_gate_x, y, MET2_HALF)

        # Join the gate's output from the nfets to the pfets and left to its enable's gate
        out_y = geo.nand_out_y(base)
        out_x = geo.pfet_x[0] + NAND_P[0] - 200
        enable_gate = geo.tree_left + ENABLE[0] + 600
        wire(cell, "met2", enable_gate, out_y, out_x, out_y, MET2_HALF)

    # Bring OUT up from the tree's root to the island's top
    root = geo.column(geo.node_column(bits, 0))
    wire(cell, "met3", root, geo.band(bits) + MIDDLE_ROW, root, geo.dnwell[3], MET3_HALF)
    return cell


def _labels(top, geo, taps):
    """Label the ports, every tap of the string and every node that a bench probes, in the top cell."""
    string = geo.string
    for bit in range(geo.bits):
        base = geo.band(bit + 1)
        top.label("met2", f"B{bit}", geo.right_edge - 300, base + LOW_GATE, pin=True)
        top.label("met2", f"S{bit}", geo.gate_contact_x + 400, base + HIGH_GATE)
        top.label("met2", f"SN{bit}", geo.gate_contact_x + 400, base + LOW_GATE)
        top.label("met2", f"BN{bit}", geo.pair_gate_x + 400, base + HIGH_GATE)
    root = geo.column(geo.node_column(geo.bits, 0))
    top.label("met3", "OUT", root, geo.dnwell[3] - 300, pin=True)
    top.label("met3", "VSS", geo.vss_x, geo.ring_tap_y + 2000, pin=True)
    top.label("met1", "VNEG", sum(geo.right_ptap) // 2, geo.band(1), pin=True)
    top.label("met2", "VDD", sum(geo.ntap_x) // 2 + 600, geo.band(1) - 1000, pin=True)
    for index, tap in enumerate(taps):
        x = geo.column(geo.tap_column(index))
        top.label("met3", tap, x, string.top_track() + 600)
    for level in range(1, geo.bits):
        for index in range(geo.taps >> level):
            x = geo.column(geo.node_column(level, index))
            top.label("met3", geo.node_name(level, index), x, geo.band(level) + MIDDLE_ROW + 600)
    top.label("met2", "ENL", geo.tree_left + ENABLE[0] + 1200, geo.nand_out_y(geo.nand_low))
    top.label("met2", "ENH", geo.tree_left + ENABLE[0] + 1200, geo.nand_out_y(geo.nand_high))


def main(argv=None):
    top = strings.parser("eisberg.compile.dac", "Build the bias DAC, with every input checked before anything is written.")
    return strings.build(argv, top, dac, lambda cell, bits, length: (
        f"drawing {cell.name}, {bits} bits, segments of {length / 1000:g} um"))


if __name__ == "__main__":
    sys.exit(main())
