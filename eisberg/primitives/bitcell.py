"""6T bitcell on logic rules, tapless, with its coordinate frame.

The cell is a thin cell: n-diffusion at both sides, the n-well column in the middle, bit lines on
met2 over the n-diffusion, the word line as poly across the cell, VDD and VSS as met1 rails at the
bottom. Q reaches the right gate through li and a poly stub; QB reaches the left gate through met1.
"""
from dataclasses import dataclass

from eisberg.model import Cell
from eisberg.tech import NFET, PFET, RULES as R, snap

HALF_LICON = R["licon"] // 2
HALF_MCON = R["mcon"] // 2
RAIL = 115
VIA_PAD = (130, 160)
POLY_PAD = 135


@dataclass(frozen=True)
class Sizes:
    """Device sizes of the bitcell in nm, the starting sizes by default."""
    pd_width: int = 640
    pd_length: int = 150
    ax_width: int = 420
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
    """Every coordinate of the bitcell, derived from its sizes."""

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

        # Place rows, bottom up. The rails sit 0.4 um apart so that the edge cell's via pads on
        # either rail keep the met1 space to the other rail; the gate row keeps the QB jumper's
        # met1 pad clear of the VSS rail, and the Q row keeps the li bars clear of the gate pads.
        self.vdd_rail = 200
        self.vss_rail = self.vdd_rail + 400
        self.gate = self.vss_rail + max(400, snap(HALF_LICON + R["licon_gate_space"] + longest / 2))
        self.q = self.gate + max(340, snap(HALF_LICON + R["licon_gate_space"] + longest / 2))
        self.wl = self.q + snap(HALF_LICON + R["diff_enclose_licon_end"] + R["poly_diff_space"] + s.ax_length / 2)
        self.bl = self.wl + snap(s.ax_length / 2 + R["licon_gate_space"] + HALF_LICON)
        self.diff_bottom = self.vss_rail - HALF_LICON - R["diff_enclose_licon_end"]
        self.diff_top = self.bl + HALF_LICON + R["diff_enclose_licon_end"]
        self.p_top = self.q + HALF_LICON + R["diff_enclose_licon_end"]
        self.height = self.diff_top + R["diff_space"] // 2
        if s.pd_width >= s.ax_width:
            self.notch = self.gate + snap(s.pd_length / 2) + R["diff_past_gate"]
        else:
            self.notch = self.wl - snap(s.ax_length / 2) - R["diff_past_gate"]


def _band(center, length):
    """Low and high edge of a gate of this length, on the grid."""
    low = center - length // 2 // R["grid"] * R["grid"]
    return low, low + length


def draw_body(cell, frame, x=0, wl=True, bit_lines=True, nets=None):
    """Draw the six devices and their local wiring at x. Returns nothing; adds shapes and devices."""
    f, s = frame, frame.sizes
    nets = nets or {}
    net = {name: nets.get(name, name) for name in ("BL", "BLB", "WL", "VDD", "VSS", "VPW", "VNW", "Q", "QB")}
    w = f.width

    def box(layer, x0, y0, x1, y1):
        cell.box(layer, x + min(x0, x1), min(y0, y1), x + max(x0, x1), max(y0, y1))

    def both(layer, x0, y0, x1, y1):
        box(layer, x0, y0, x1, y1)
        box(layer, w - x0, y0, w - x1, y1)

    def square(layer, cx, cy, half):
        box(layer, cx - half, cy - half, cx + half, cy + half)

    # Draw n-diffusion, notched between pull-down and access
    both("diff", f.n0, f.diff_bottom, f.n0 + s.pd_width, f.notch)
    both("diff", f.n0, f.notch, f.n0 + s.ax_width, f.diff_top)

    # Draw p-diffusion of the pull-ups
    both("diff", f.p0, f.diff_bottom, f.p0 + s.pu_width, f.p_top)

    # Draw wells and implants
    box("nwell", f.nwell, 0, w - f.nwell, f.height)
    both("nsdm", 0, 0, f.nwell, f.height)
    both("psdm", f.p0 - R["implant_enclose"], f.diff_bottom - R["implant_enclose"],
         f.p0 + s.pu_width + R["implant_enclose"], f.p_top + R["implant_enclose"])

    # Draw the word line across the cell
    wl_low, wl_high = _band(f.wl, s.ax_length)
    if wl is True:
        box("poly", 0, wl_low, w, wl_high)
    elif wl:
        box("poly", wl[0], wl_low, wl[1], wl_high)

    # Draw the left gate: pull-down, contact pad, pull-up
    pd_low, pd_high = _band(f.gate, s.pd_length)
    pu_low, pu_high = _band(f.gate, s.pu_length)
    pad = max(HALF_LICON + R["poly_enclose_licon_end"], snap(s.pu_length / 2))
    box("poly", f.n0 - R["poly_endcap"], pd_low, f.gate_contact, pd_high)
    box("poly", f.gate_contact - POLY_PAD, f.gate - pad, f.gate_contact + POLY_PAD, f.gate + pad)
    box("poly", f.gate_contact, pu_low, f.left_gate_end, pu_high)

    # Draw the right gate and its stub to the Q contact
    widen = w - f.gate_contact + POLY_PAD
    box("poly", w - f.n0 + R["poly_endcap"], pd_low, widen, pd_high)
    box("poly", widen, pu_low, f.q_contact, pu_high)
    box("poly", f.q_contact - POLY_PAD, f.gate - pad, f.q_contact + POLY_PAD, f.gate + pad)

    # Draw poly contacts with their npc
    for cx in (f.gate_contact, f.q_contact):
        square("licon", cx, f.gate, HALF_LICON)
        square("npc", cx, f.gate, HALF_LICON + R["npc_enclose_licon"])

    # Draw diffusion contacts
    for cy in (f.vss_rail, f.q, f.bl):
        square("licon", f.n_contact, cy, HALF_LICON)
        square("licon", w - f.n_contact, cy, HALF_LICON)
    for cy in (f.vss_rail, f.q):
        square("licon", f.p_contact, cy, HALF_LICON)
        square("licon", w - f.p_contact, cy, HALF_LICON)

    # Draw li: VSS pads, bit-line pads, Q and QB bars, VDD bar
    # li reaches 80 nm past each contact on two opposite sides (li.5).
    both("li", f.n_contact - 85, f.vss_rail - 165, f.n_contact + 85, f.vss_rail + 165)
    both("li", f.n_contact - 85, f.bl - 165, f.n_contact + 85, f.bl + 165)
    box("li", f.n_contact - 165, f.q - 85, f.q_contact + 85, f.q + 85)
    box("li", f.q_contact - 85, f.gate - 85, f.q_contact + 85, f.q + 85)
    box("li", f.q_contact - 165, f.gate - 85, f.q_contact + 165, f.gate + 85)
    box("li", w - f.n_contact + 165, f.q - 85, w - f.p_contact - 165, f.q + 85)
    box("li", f.gate_contact - 170, f.gate - 85, f.gate_contact + 170, f.gate + 85)
    box("li", f.p_contact - 165, f.vss_rail - 85, w - f.p_contact + 165, f.vss_rail + 85)
    box("li", w // 2 - 85, f.vdd_rail - 85, w // 2 + 85, f.vss_rail + 85)

    # Draw mcon and met1: rails, QB jumper
    for cx in (f.n_contact, w - f.n_contact):
        square("mcon", cx, f.vss_rail, HALF_MCON)
    square("mcon", w // 2, f.vdd_rail, HALF_MCON)
    square("mcon", f.gate_contact, f.gate, HALF_MCON)
    square("mcon", w - f.p_contact, f.q, HALF_MCON)
    box("met1", 0, f.vdd_rail - RAIL, w, f.vdd_rail + RAIL)
    box("met1", 0, f.vss_rail - RAIL, w, f.vss_rail + RAIL)
    box("met1", f.gate_contact - 115, f.gate - 145, f.gate_contact + 115, f.q + 145)
    box("met1", f.gate_contact - 115, f.q - 145, w - f.p_contact + 115, f.q + 145)

    # Draw bit-line vias and met2
    if bit_lines:
        for cx in (f.n_contact, w - f.n_contact):
            square("mcon", cx, f.bl, HALF_MCON)
            box("met1", cx - VIA_PAD[0], f.bl - VIA_PAD[1], cx + VIA_PAD[0], f.bl + VIA_PAD[1])
            square("via", cx, f.bl, R["via"] // 2)
            box("met2", cx - 130, 0, cx + 130, f.height)

    # Add devices with their drawn junctions
    for side, (bit, q, qb) in enumerate(((net["BL"], net["Q"], net["QB"]), (net["BLB"], net["QB"], net["Q"]))):
        tag = "LR"[side]
        junction = junctions(frame)
        cell.device(f"PD{tag}", NFET, q, qb, net["VSS"], net["VPW"], s.pd_width, s.pd_length, **junction["pd"])
        cell.device(f"AX{tag}", NFET, bit, net["WL"], q, net["VPW"], s.ax_width, s.ax_length, **junction["ax"])
        cell.device(f"PU{tag}", PFET, q, qb, net["VDD"], net["VNW"], s.pu_width, s.pu_length, **junction["pu"])


def junctions(frame):
    """Drain and source area and perimeter of each device from its drawn diffusion.

    A perimeter includes the gate edge, as Magic's extraction writes it. The diffusion between
    pull-down and access is shared, and each device takes half of its area and perimeter.
    """
    f, s = frame, frame.sizes
    pd_low, pd_high = _band(f.gate, s.pd_length)
    pu_low, pu_high = _band(f.gate, s.pu_length)
    ax_low, ax_high = _band(f.wl, s.ax_length)

    def rectangle(width, height):
        return width * height, 2 * (width + height)

    # Measure the n-diffusion regions
    vss = rectangle(s.pd_width, pd_low - f.diff_bottom)
    wide, narrow = f.notch - pd_high, ax_low - f.notch
    shared_area = s.pd_width * wide + s.ax_width * narrow
    shared_perimeter = 2 * (wide + narrow) + s.pd_width + s.ax_width + abs(s.pd_width - s.ax_width)
    bit = rectangle(s.ax_width, f.diff_top - ax_high)

    # Measure the p-diffusion regions
    vdd = rectangle(s.pu_width, pu_low - f.diff_bottom)
    pq = rectangle(s.pu_width, f.p_top - pu_high)

    half_area, half_perimeter = shared_area // 2, shared_perimeter // 2
    return {
        "pd": dict(drain_area=half_area, drain_perimeter=half_perimeter, source_area=vss[0], source_perimeter=vss[1]),
        "ax": dict(drain_area=bit[0], drain_perimeter=bit[1], source_area=half_area, source_perimeter=half_perimeter),
        "pu": dict(drain_area=pq[0], drain_perimeter=pq[1], source_area=vdd[0], source_perimeter=vdd[1]),
    }


def bitcell(sizes=Sizes(), name=None):
    """The bitcell with ports BL BLB WL VDD VSS VPW VNW."""
    frame = Frame(sizes)
    cell = Cell(name or f"sram_bitcell{sizes.tag()}", frame.width, frame.height,
                ports=["BL", "BLB", "WL", "VDD", "VSS", "VPW", "VNW"])
    draw_body(cell, frame)

    # Label the ports
    f = frame
    cell.label("met2", "BL", f.n_contact, f.height // 2, pin=True)
    cell.label("met2", "BLB", f.width - f.n_contact, f.height // 2, pin=True)
    cell.label("poly", "WL", f.width // 2, f.wl, pin=True)
    cell.label("met1", "VDD", f.width // 2, f.vdd_rail, pin=True)
    cell.label("met1", "VSS", f.width // 2, f.vss_rail, pin=True)
    cell.label("nwell", "VNW", f.width // 2, f.height - 100)
    cell.label("pwell", "VPW", f.n0 - 60, f.height // 2)
    return cell, frame
