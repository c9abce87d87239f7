"""SKY130 layers and the drawing rules the generators use."""

# GDS layer and datatype of each drawn layer
LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "npc": (95, 20),
    "rpm": (86, 20),
    "polyres": (66, 13),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "capm": (89, 44),
    "pnp": (82, 44),
    "hvi": (75, 20),
    "hvntm": (125, 20),
    "boundary": (235, 4),
}

# Label and pin datatypes of the layers that carry net names
LABELS = {
    "nwell": (64, 5),
    "pwell": (64, 59),
    "poly": (66, 5),
    "li": (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
}
PINS = {
    "nwell": (64, 16),
    "pwell": (122, 16),
    "poly": (66, 16),
    "li": (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
}

# Drawing rules in nm (sky130 periphery rules)
RULES = {
    "grid": 5,
    "diff_space": 270,
    "poly_width": 150,
    "poly_space": 210,
    "poly_endcap": 130,
    "poly_diff_space": 75,
    "diff_past_gate": 250,
    "licon": 170,
    "licon_space": 170,
    "diff_enclose_licon": 40,
    "diff_enclose_licon_end": 60,
    "tap_enclose_licon": 120,
    "poly_enclose_licon": 50,
    "poly_enclose_licon_end": 80,
    "licon_gate_space": 55,
    "poly_licon_diff_space": 190,
    "poly_licon_pdiff_space": 235,
    "npc_enclose_licon": 100,
    "npc_space": 270,
    "li_width": 170,
    "li_space": 170,
    "li_min_area": 56100,
    "mcon": 170,
    "met1_enclose_mcon": 30,
    "met1_enclose_mcon_end": 60,
    "met1_width": 140,
    "met1_space": 140,
    "met1_min_area": 83000,
    "via": 150,
    "met1_enclose_via": 55,
    "met1_enclose_via_end": 85,
    "met2_enclose_via": 55,
    "met2_enclose_via_end": 85,
    "met2_space": 140,
    "nwell_width": 840,
    "nwell_space": 1270,
    "nwell_enclose_pdiff": 180,
    "nwell_ndiff_space": 340,
    "nwell_enclose_ntap": 180,
    "nwell_ptap_space": 130,
    "implant_enclose": 125,
    "implant_space": 380,
    "nwell_past_dnwell": 400,
    "nwell_inside_dnwell": 1030,
    "via2": 200,
    "met2_enclose_via2": 40,
    "met2_enclose_via2_end": 85,
    "met3_enclose_via2": 65,
    "met3_width": 300,
    "met3_space": 300,
    "via3": 200,
    "met4_enclose_via3": 65,
    "capm_width": 1000,
    "capm_enclose_via3": 140,
    "met3_enclose_capm": 140,
    "bottom_plate_space": 1200,
    "res_width": 350,
    "res_space": 480,
    "res_slot": (190, 2000),
    "res_poly_enclose_slot": 80,
    "res_min_length": 500,
    "res_npc_enclose": 95,
    "res_psdm_enclose": 110,
    "res_rpm_enclose": 200,
}

# Devices of the kit that the array draws
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Least drawn sizes of the kit's rules (diff/tap.2, poly.1a), in um
MIN_WIDTH = {NFET: 0.42, PFET: 0.42}
MIN_LENGTH = {NFET: 0.15, PFET: 0.15}

# Characterisation ranges of the specification
KIT = "sky130"
SUPPLY_RANGE = (1.60, 1.98)
TEMPERATURE_RANGE = (-40.0, 125.0)
CORNERS = ("tt", "ss", "ff", "sf", "fs")
MAX_SHAPE = 32


def snap(value):
    """Round a length in nm up to the drawing grid."""
    grid = RULES["grid"]
    return -(-int(round(value)) // grid) * grid
