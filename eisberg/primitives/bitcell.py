"""6T bitcell on logic rules, tapless, with its coordinate frame.

The cell is a thin cell: n-diffusion at both sides, the n-well column in the middle, bit lines on
met2 over the n-diffusion, the word line as poly across the cell. VDD runs on met2 down the middle
and VSS on met2 down both column edges, each shared with the mirrored column beside it. Q reaches
the right gate through li and a poly stub; QB reaches the left gate through met1.
"""
from dataclasses import dataclass

from eisberg.model import Cell
from eisberg.tech import NFET, PFET, RULES as R, snap

HALF_LICON = R["licon"] // 2
HALF_MCON = R["mcon"] // 2
VIA_PAD = (130, 160)
POLY_PAD = 135


@dataclass(frozen=True)
class Sizes:
    """Device sizes of the bitcell in nm, by default the sizes that the leakage study kept."""
    pd_width: int = 1600
    pd_length: int = 150
    ax_width: int = 1050
    ax_length: int = 150
    pu_width: int = 420
    pu_length: int = 350

    @classmethod
    def from_um(cls, pd, ax, pu):
        def nm(value):
            return int(round(value * 1000))
        return cls(nm(pd[0]), nm(pd[1]), nm(ax[0]), nm(ax[1]), nm(pu[0]), nm(pu[1]))

    def in_um(self, device):
        """(W, L) of device "pd", "ax" or "pu" in um."""
        return getattr(self, f"{device}_width") / 1000, getattr(self, f"{device}_length") / 1000

    def tag(self):
        """A name suffix for sizes other than the starting ones."""
        if self == Sizes():
            return ""
        return "_" + "_".join(str(value) for value in (self.pd_width, self.pd_length, self.ax_width,
                                                      self.ax_length, self.pu_width, self.pu_length))


class Frame:
    """Every coordinate of the bitcell, derived from its sizes.

    The cell's lower edge runs through the VSS and VDD contacts and its upper edge through the
    bit-line contacts. The array mirrors alternate rows, so each of these contacts, and the
    diffusion around it, is shared with the row beyond the edge. Shapes around a shared contact
    reach past the frame and are drawn whole in both cells, where they coincide.
    """

    def __init__(self, sizes):
        self.sizes = s = sizes
        longest = max(s.pd_length, s.pu_length)

        # Place columns, left half
        self.n0 = max(R["poly_endcap"] + R["poly_space"] // 2, R["diff_space"] // 2)
        self.n_width = max(s.pd_width, s.ax_width)
        self.n_contact = self.n0 + snap(min(s.pd_width, s.ax_width) / 2)
        self.n_right = self.n0 + self.n_width
        self.gate_contact = self.n_right + R["poly_licon_diff_space"] + HALF_LICON
        self.p0 = self.gate_contact + HALF_LICON + R["poly_licon_pdiff_space"]
        self.p_contact = self.p0 + snap(s.pu_width / 2)
        self.nwell = self.p0 - R["nwell_enclose_pdiff"]
        self.left_gate_end = self.p0 + s.pu_width + R["poly_endcap"]
        self.q_contact = self.left_gate_end + R["poly_space"] + POLY_PAD
        self.width = self.q_contact + HALF_LICON + R["poly_licon_pdiff_space"] + self.p0 + s.pu_width
        self.width += self.width % 10

        # Place rows, bottom up. Both gates start one contact-to-gate space above the shared
        # contacts. The left gate's contact sits as low as the poly space to the mirrored row
        # allows, and the Q contact of the right gate keeps its li clear of the VDD bar.
        contact_to_gate = HALF_LICON + R["licon_gate_space"]
        self.gate_low = contact_to_gate
        self.gate_contact_y = R["poly_space"] // 2 + HALF_LICON + R["poly_enclose_licon_end"]
        self.q_gate_y = max(self.gate_contact_y, 2 * HALF_LICON + R["li_space"])
        self.q = max(self.gate_low + longest + contact_to_gate, self.gate_contact_y + 2 * HALF_LICON + R["li_space"])
        # End each diffusion 0.04 um past its contact (licon.5a) where the contact's sides already
        # hold the 0.06 um of licon.5c, as they do in any diffusion 0.29 um wide or wider
        side = (min(s.pd_width, s.ax_width, s.pu_width) - R["licon"]) // 2
        end = R["diff_enclose_licon"] if side >= R["diff_enclose_licon_end"] else R["diff_enclose_licon_end"]
        self.p_top = self.q + HALF_LICON + end
        self.wl_low = max(self.p_top + R["poly_diff_space"], self.q + contact_to_gate)
        self.wl = self.wl_low + snap(s.ax_length / 2)
        self.height = self.wl_low + s.ax_length + contact_to_gate
        self.end = HALF_LICON + end
        if s.pd_width >= s.ax_width:
            self.notch = self.gate_low + s.pd_length + R["diff_past_gate"]
        else:
            self.notch = self.wl_low - R["diff_past_gate"]

        # Place the word-line contacts of the edge cells low enough that their poly pads keep
        # the poly space to the mirrored row's pads across the bit-line edge
        self.wl_contact = min(self.wl, self.height - R["poly_space"] // 2 - HALF_LICON - R["poly_enclose_licon_end"])


@dataclass(frozen=True)
class Boundary:
    """Which of the cell's two edges share their diffusion with a mirrored row."""
    vss: bool = True
    bit_line: bool = True

    @property
    def tag(self):
        """A name suffix: none for both shared, else what is shared."""
        return {(True, True): "", (False, True): "_bl", (True, False): "_vss", (False, False): "_none"}[
            (self.vss, self.bit_line)]


BOUNDARIES = (Boundary(True, True), Boundary(False, True), Boundary(True, False), Boundary(False, False))


def _band(low, length):
    """Low and high edge of a gate that starts at low."""
    return low, low + length


def via_stack(cell, cx, cy):
    """mcon, a met1 pad and a via at one point, from li up to met2."""
    cell.box("mcon", cx - HALF_MCON, cy - HALF_MCON, cx + HALF_MCON, cy + HALF_MCON)
    cell.box("met1", cx - VIA_PAD[0], cy - VIA_PAD[1], cx + VIA_PAD[0], cy + VIA_PAD[1])
    half = R["via"] // 2
    cell.box("via", cx - half, cy - half, cx + half, cy + half)


def draw_body(cell, frame, x=0, wl=True, bit_lines=True, nets=None, boundary=Boundary()):
    """Draw the six devices and their local wiring at x. Returns nothing; adds shapes and devices."""
    f, s = frame, frame.sizes
    nets = nets or {}
    net = {name: nets.get(name, name) for name in ("BL", "BLB", "WL", "VDD", "VSS", "VPW", "VNW", "Q", "QB")}
    w, h, end = f.width, f.height, f.end

    def box(layer, x0, y0, x1, y1):
        cell.box(layer, x + min(x0, x1), min(y0, y1), x + max(x0, x1), max(y0, y1))

    def both(layer, x0, y0, x1, y1):
        box(layer, x0, y0, x1, y1)
        box(layer, w - x0, y0, w - x1, y1)

    def square(layer, cx, cy, half):
        box(layer, cx - half, cy - half, cx + half, cy + half)

    # Draw n-diffusion, notched between pull-down and access, past both shared contacts
    both("diff", f.n0, -end, f.n0 + s.pd_width, f.notch)
    both("diff", f.n0, f.notch, f.n0 + s.ax_width, h + end)

    # Draw p-diffusion of the pull-ups, past the shared VDD contact
    both("diff", f.p0, -end, f.p0 + s.pu_width, f.p_top)

    # Draw wells and implants
    enclose = R["implant_enclose"]
    # The n-well also covers the p-diffusion past the VDD contact, so that the cell alone reads
    # it as p-diffusion and not as a p-tap.
    box("nwell", f.nwell, -end - R["nwell_enclose_pdiff"], w - f.nwell, h)
    both("nsdm", 0, -end - enclose, f.nwell, h + end + enclose)
    both("psdm", f.p0 - enclose, -end - enclose, f.p0 + s.pu_width + enclose, f.p_top + enclose)

    # Draw the word line across the cell
    wl_low, wl_high = _band(f.wl_low, s.ax_length)
    if wl is True:
        box("poly", 0, wl_low, w, wl_high)
    elif wl:
        box("poly", wl[0], wl_low, wl[1], wl_high)

    # Draw the left gate: pull-down, contact pad, pull-up
    pd_low, pd_high = _band(f.gate_low, s.pd_length)
    pu_low, pu_high = _band(f.gate_low, s.pu_length)
    pad = HALF_LICON + R["poly_enclose_licon_end"]
    box("poly", f.n0 - R["poly_endcap"], pd_low, f.gate_contact, pd_high)
    box("poly", f.gate_contact - POLY_PAD, f.gate_contact_y - pad, f.gate_contact + POLY_PAD, f.gate_contact_y + pad)
    box("poly", f.gate_contact, pu_low, f.left_gate_end, pu_high)

    # Draw the right gate and its stub to the Q contact
    widen = w - f.gate_contact + POLY_PAD
    box("poly", w - f.n0 + R["poly_endcap"], pd_low, widen, pd_high)
    box("poly", widen, pu_low, f.q_contact, pu_high)
    box("poly", f.q_contact - POLY_PAD, f.q_gate_y - pad, f.q_contact + POLY_PAD, f.q_gate_y + pad)

    # Draw poly contacts with their npc. The left one's npc reaches the VSS edge, where it
    # merges with the mirrored row's and so keeps the npc space.
    npc = HALF_LICON + R["npc_enclose_licon"]
    square("licon", f.gate_contact, f.gate_contact_y, HALF_LICON)
    box("npc", f.gate_contact - npc, 0, f.gate_contact + npc, f.gate_contact_y + npc)
    square("licon", f.q_contact, f.q_gate_y, HALF_LICON)
    square("npc", f.q_contact, f.q_gate_y, npc)

    # Draw diffusion contacts: shared VSS and bit line, Q, shared VDD
    for cy in (0, f.q, h):
        square("licon", f.n_contact, cy, HALF_LICON)
        square("licon", w - f.n_contact, cy, HALF_LICON)
    for cy in (0, f.q):
        square("licon", f.p_contact, cy, HALF_LICON)
        square("licon", w - f.p_contact, cy, HALF_LICON)

    # Draw li: VSS bars across the column edges, VDD bar, bit-line pads, Q and QB bars
    # li reaches 80 nm past each contact on two opposite sides (li.5).
    reach = f.n_contact + 165
    box("li", -reach, -85, reach, 85)
    box("li", w - reach, -85, w + reach, 85)
    box("li", f.p_contact - 165, -85, w - f.p_contact + 165, 85)
    both("li", f.n_contact - 85, h - 165, f.n_contact + 85, h + 165)
    box("li", f.n_contact - 165, f.q - 85, f.q_contact + 85, f.q + 85)
    box("li", f.q_contact - 165, f.q_gate_y - 85, f.q_contact + 165, f.q + 85)
    box("li", w - f.n_contact + 165, f.q - 85, w - f.p_contact - 165, f.q + 85)
    box("li", f.gate_contact - 170, f.gate_contact_y - 85, f.gate_contact + 170, f.gate_contact_y + 85)

    # Draw the QB jumper on met1
    square("mcon", f.gate_contact, f.gate_contact_y, HALF_MCON)
    square("mcon", w - f.p_contact, f.q, HALF_MCON)
    box("met1", f.gate_contact - 115, f.gate_contact_y - 145, f.gate_contact + 115, f.q + 145)
    box("met1", f.gate_contact - 115, f.q - 145, w - f.p_contact + 115, f.q + 145)

    # Draw VSS at both column edges and VDD in the middle as vertical met2
    for cx in (0, w):
        via_stack(cell, x + cx, 0)
        box("met2", cx - 130, 0, cx + 130, h)
    via_stack(cell, x + w // 2, 0)
    box("met2", w // 2 - 130, 0, w // 2 + 130, h)

    # Draw bit-line vias and met2
    if bit_lines:
        for cx in (f.n_contact, w - f.n_contact):
            via_stack(cell, x + cx, h)
            box("met2", cx - 130, 0, cx + 130, h)

    # Add devices with their drawn junctions
    junction = junctions(frame, boundary)
    for side, (bit, q, qb) in enumerate(((net["BL"], net["Q"], net["QB"]), (net["BLB"], net["QB"], net["Q"]))):
        tag = "LR"[side]
        cell.device(f"PD{tag}", NFET, q, qb, net["VSS"], net["VPW"], s.pd_width, s.pd_length, **junction["pd"])
        cell.device(f"AX{tag}", NFET, bit, net["WL"], q, net["VPW"], s.ax_width, s.ax_length, **junction["ax"])
        cell.device(f"PU{tag}", PFET, q, qb, net["VDD"], net["VNW"], s.pu_width, s.pu_length, **junction["pu"])


def junctions(frame, boundary=Boundary()):
    """Drain and source area and perimeter of each device from its drawn diffusion.

    A perimeter includes the gate edge, as Magic's extraction writes it. The diffusion between
    pull-down and access is shared, and each device takes half of its area and perimeter. Where
    an edge is shared, the diffusion runs on into the mirrored cell: each device takes the part
    from its gate to the cell's edge, and no edge is counted across the cell's edge. Where it is
    not, the device also takes the diffusion's end past the contact, and its far edge.
    """
    f, s = frame, frame.sizes
    pd_low, pd_high = _band(f.gate_low, s.pd_length)
    pu_low, pu_high = _band(f.gate_low, s.pu_length)
    ax_low, ax_high = _band(f.wl_low, s.ax_length)

    def rectangle(width, height):
        return width * height, 2 * (width + height)

    def towards_edge(width, length, shared):
        """A region from a gate to the cell's edge, and on past the contact where the edge is not shared."""
        if shared:
            return width * length, 2 * length + width
        return rectangle(width, length + f.end)

    # Measure the n-diffusion regions
    vss = towards_edge(s.pd_width, pd_low, boundary.vss)
    wide, narrow = f.notch - pd_high, ax_low - f.notch
    shared_area = s.pd_width * wide + s.ax_width * narrow
    shared_perimeter = 2 * (wide + narrow) + s.pd_width + s.ax_width + abs(s.pd_width - s.ax_width)
    bit = towards_edge(s.ax_width, f.height - ax_high, boundary.bit_line)

    # Measure the p-diffusion regions
    vdd = towards_edge(s.pu_width, pu_low, boundary.vss)
    pq = rectangle(s.pu_width, f.p_top - pu_high)

    half_area, half_perimeter = shared_area // 2, shared_perimeter // 2
    return {
        "pd": dict(drain_area=half_area, drain_perimeter=half_perimeter, source_area=vss[0], source_perimeter=vss[1]),
        "ax": dict(drain_area=bit[0], drain_perimeter=bit[1], source_area=half_area, source_perimeter=half_perimeter),
        "pu": dict(drain_area=pq[0], drain_perimeter=pq[1], source_area=vdd[0], source_perimeter=vdd[1]),
    }


def bitcell(sizes=Sizes(), boundary=Boundary()):
    """The bitcell with ports BL BLB WL VDD VSS VPW VNW, its junctions counted for its boundary."""
    frame = Frame(sizes)
    cell = Cell(f"sram_bitcell{boundary.tag}{sizes.tag()}", frame.width, frame.height,
                ports=["BL", "BLB", "WL", "VDD", "VSS", "VPW", "VNW"])
    draw_body(cell, frame, boundary=boundary)

    # Label the ports
    f = frame
    cell.label("met2", "BL", f.n_contact, f.height // 2, pin=True)
    cell.label("met2", "BLB", f.width - f.n_contact, f.height // 2, pin=True)
    cell.label("poly", "WL", f.width // 2, f.wl, pin=True)
    cell.label("met2", "VDD", f.width // 2, f.height // 2, pin=True)
    cell.label("met2", "VSS", 0, f.height // 2, pin=True)
    cell.label("nwell", "VNW", f.width // 2, f.height - 100)
    cell.label("pwell", "VPW", f.n0 - 60, f.height // 2)
    return cell, frame
