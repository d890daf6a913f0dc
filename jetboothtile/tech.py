"""SKY130 technology constants"""

# GDS layers (layer, datatype) by the kit's names
LAYERS = {
    "nwell": (64, 20),
    "nwell.label": (64, 5),
    "nwell.pin": (64, 16),
    "pwell.label": (64, 59),
    "pwell.pin": (122, 16),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon1": (66, 44),
    "npc": (95, 20),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "li1": (67, 20),
    "li1.label": (67, 5),
    "li1.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "areaid.standardc": (81, 4),
    "prBoundary": (235, 4),
}

# Database unit in um
DBU = 0.001

# Device names
NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8"
GATE_LENGTH = 0.15
MIN_WIDTH = 0.42

# Design rules in um, by the kit's rule names
RULES = {
    "diff.width": 0.15,
    "diff.space": 0.27,
    "diff.gate_extension": 0.25,
    "poly.width": 0.15,
    "poly.space": 0.21,
    "poly.endcap": 0.13,
    "poly.diff_space": 0.075,
    "licon.size": 0.17,
    "licon.space": 0.17,
    "licon.diff_enclosure": 0.04,
    "licon.diff_enclosure_end": 0.06,
    "licon.gate_space": 0.055,
    "licon.tap_enclosure_one_direction": 0.12,
    "licon.poly_enclosure": 0.05,
    "licon.poly_enclosure_end": 0.08,
    "licon.poly_diff_space": 0.19,
    "licon.poly_pdiff_space": 0.235,
    "npc.licon_enclosure": 0.10,
    "li1.width": 0.17,
    "li1.space": 0.17,
    "li1.licon_enclosure_end": 0.08,
    "li1.area": 0.0561,
    "mcon.size": 0.17,
    "mcon.space": 0.19,
    "met1.width": 0.14,
    "met1.space": 0.14,
    "met1.mcon_enclosure": 0.03,
    "met1.mcon_enclosure_end": 0.06,
    "met1.area": 0.083,
    "via.size": 0.15,
    "via.met1_enclosure": 0.055,
    "via.met1_enclosure_end": 0.085,
    "via.met2_enclosure": 0.055,
    "via.met2_enclosure_end": 0.085,
    "met2.width": 0.14,
    "met2.area": 0.0676,
    "via2.size": 0.20,
    "via2.met2_enclosure": 0.04,
    "via2.met2_enclosure_end": 0.085,
    "via2.met3_enclosure": 0.065,
    "met3.width": 0.30,
    "met3.area": 0.24,
    "via3.size": 0.20,
    "via3.met3_enclosure": 0.06,
    "via3.met3_enclosure_end": 0.09,
    "via3.met4_enclosure": 0.065,
    "met4.width": 0.30,
    "nwell.pdiff_enclosure": 0.18,
    "nwell.ndiff_space": 0.34,
    "nwell.tap_enclosure": 0.18,
    "implant.enclosure": 0.125,
    "implant.width": 0.38,
    "lvtn.gate_enclosure": 0.18,
    "lvtn.width": 0.38,
    "lvtn.fet_space": 0.36,
}


def dbu(value_um):
    """Convert um to database units on the 1 nm grid."""
    return int(round(value_um / DBU))
