from ..kit import NWELL_PDIFF

# gds layer and datatype
LAYERS = {
    "nwell": {"drawing": (64, 20), "label": (64, 5), "pin": (64, 16)},
    "diff": {"drawing": (65, 20)},
    "tap": {"drawing": (65, 44)},
    "poly": {"drawing": (66, 20)},
    "licon": {"drawing": (66, 44)},
    "npc": {"drawing": (95, 20)},
    "nsdm": {"drawing": (93, 44)},
    "psdm": {"drawing": (94, 20)},
    "lvtn": {"drawing": (125, 44)},
    "li": {"drawing": (67, 20), "label": (67, 5), "pin": (67, 16)},
    "mcon": {"drawing": (67, 44)},
    "met1": {"drawing": (68, 20), "label": (68, 5), "pin": (68, 16)},
    "via1": {"drawing": (68, 44)},
    "met2": {"drawing": (69, 20), "label": (69, 5), "pin": (69, 16)},
    "via2": {"drawing": (69, 44)},
    "met3": {"drawing": (70, 20), "label": (70, 5), "pin": (70, 16)},
    "via3": {"drawing": (70, 44)},
    "met4": {"drawing": (71, 20), "label": (71, 5), "pin": (71, 16)},
    "capm": {"drawing": (89, 44)},
    "boundary": {"drawing": (235, 4)},
}

METALS = ["li", "met1", "met2", "met3", "met4"]

# drawn rules in nm, from the kit's design rules
RULES = {
    "poly_width": 150,
    "poly_space": 210,
    "poly_endcap": 130,
    "gate_to_licon": 55,
    "licon": 170,
    "licon_space": 170,
    "diff_licon": 40,
    "diff_licon_end": 60,
    "poly_licon": 50,
    "poly_licon_end": 80,
    "npc_licon": 100,
    "polycon_to_diff": 190,
    "tap_licon": 120,
    "implant_diff": 125,
    "implant_width": 380,
    "diff_space": 270,
    "nwell_pdiff": NWELL_PDIFF,
    "nwell_ntap": 180,
    "nwell_ndiff": 340,
    "nwell_width": 840,
    "lvtn_gate": 180,
    "li_width": 170,
    "li_space": 170,
    "li_licon_end": 80,
    "li_area": 56100,
    "li_mcon": 0,
    "mcon": 170,
    "mcon_space": 190,
    "met1_mcon": 30,
    "met1_mcon_end": 60,
    "met1_width": 140,
    "met1_space": 140,
    "met1_area": 83000,
    "via1": 150,
    "via1_space": 170,
    "met1_via1": 55,
    "met1_via1_end": 85,
    "met2_via1": 55,
    "met2_via1_end": 85,
    "met2_width": 140,
    "met2_space": 140,
    "met2_area": 67600,
    "via2": 200,
    "via2_space": 200,
    "met2_via2": 40,
    "met2_via2_end": 85,
    "met3_via2": 65,
    "met3_width": 300,
    "met3_space": 300,
    "met3_area": 240000,
    "via3": 200,
    "via3_space": 200,
    "met3_via3": 60,
    "met3_via3_end": 90,
    "met4_via3": 65,
    "met4_width": 300,
    "met4_space": 300,
    "met4_area": 240000,
    "capm_width": 1000,
    "capm_space": 840,
    "met3_capm": 140,
    "capm_via3": 140,
}

# res_xhigh_po, from the kit's Magic rules and its resistor generator
LAYERS["polyres"] = {"drawing": (66, 13)}
LAYERS["urpm"] = {"drawing": (79, 20)}
RULES |= {
    "xres_width": 350,
    "xres_length_min": 500,
    "xres_licon_width": 190,
    "xres_licon_length": 2000,
    "xres_poly_licon": 80,
    "xres_space": 210,
    "xres_psdm": 110,
    "xres_npc": 95,
    "xres_urpm": 200,
    "urpm_width": 1270,
    "urpm_space": 840,
}

# spacings and reaches that the lockout's structures keep, from the kit's design rules
RULES |= {
    "nwell_space": 1270,  # nwell.2a, between n-wells on different nets
    "capm_unrelated_met3": 1340,  # capm.11, from a capm to met3 that is not its own bottom plate
    "latchup_reach": 15000,  # LU.3, from p diffusion to its n-well's tap
}
