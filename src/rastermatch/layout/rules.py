"""SKY130 layers and the rule values the library draws to, in um."""

KIT = "sky130"
GRID = 0.005

# GDS LAYERS (layer, datatype)
LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li_label": (67, 5),
    "li_pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1_label": (68, 5),
    "met1_pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2_label": (69, 5),
    "met2_pin": (69, 16),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
    "hvtp": (78, 44),
    "text": (83, 44),      # device labels that the layout checks read
    "boundary": (235, 4),
}

# RULES, keyed by the kit's rule names
RULES = {
    # diffusion and tap
    "difftap.1": 0.15,   # diff and tap width
    "difftap.2": 0.42,   # transistor width
    "difftap.3": 0.27,   # diff and tap spacing
    "difftap.8": 0.18,   # nwell enclosure of p-diffusion
    "difftap.9": 0.34,   # nwell spacing to n-diffusion
    "difftap.10": 0.18,  # nwell enclosure of n-tap
    "difftap.11": 0.13,  # nwell spacing to p-tap
    # poly
    "poly.1a": 0.15,     # poly width
    "poly.1b": 0.35,     # gate length of pfet_01v8_lvt
    "poly.2": 0.21,      # poly spacing
    "poly.4": 0.075,     # poly spacing to diffusion
    "poly.5": 0.055,     # poly spacing to tap
    "poly.7": 0.25,      # diffusion extension beyond gate
    "poly.8": 0.13,      # poly extension beyond gate
    # local interconnect contact
    "licon.1": 0.17,     # licon size
    "licon.2": 0.17,     # licon spacing
    "licon.5a": 0.04,    # diffusion enclosure of licon
    "licon.5c": 0.06,    # diffusion enclosure of licon, one direction
    "licon.7": 0.12,     # tap enclosure of licon, one direction
    "licon.8": 0.05,     # poly enclosure of licon
    "licon.8a": 0.08,    # poly enclosure of licon, one direction
    "licon.11": 0.055,   # diffusion licon spacing to gate
    "licon.14": 0.19,    # poly licon spacing to diffusion
    "licon.9": 0.235,    # poly licon spacing to p-diffusion (with psdm.5a)
    "licon.15": 0.1,     # npc enclosure of poly licon
    # local interconnect
    "li.1": 0.17,        # li width
    "li.3": 0.17,        # li spacing
    "li.5": 0.08,        # li enclosure of licon, one direction
    "li.6": 0.0561,      # li area
    # mcon
    "ct.1": 0.17,        # mcon size
    "ct.2": 0.19,        # mcon spacing
    # met1
    "m1.1": 0.14,        # met1 width
    "m1.2": 0.14,        # met1 spacing
    "m1.4": 0.03,        # met1 enclosure of mcon
    "m1.5": 0.06,        # met1 enclosure of mcon, two adjacent edges
    "m1.6": 0.083,       # met1 area
    # via
    "via.1a": 0.15,      # via size
    "via.2": 0.17,       # via spacing
    "via.4a": 0.055,     # met1 enclosure of via
    "via.5a": 0.085,     # met1 enclosure of via, two adjacent edges
    # met2
    "m2.1": 0.14,        # met2 width
    "m2.2": 0.14,        # met2 spacing
    "m2.4": 0.055,       # met2 enclosure of via
    "m2.5": 0.085,       # met2 enclosure of via, two adjacent edges
    "m2.6": 0.0676,      # met2 area
    # implants and threshold adjust
    "nsd.5a": 0.125,     # nsdm enclosure of diffusion and tap
    "psd.5a": 0.125,     # psdm enclosure of diffusion and tap
    "nsd.1": 0.38,       # nsdm width and spacing
    "psd.1": 0.38,       # psdm width and spacing
    "lvtn.1a": 0.38,     # lvtn width
    "lvtn.2": 0.38,      # lvtn spacing
    "lvtn.4b": 0.18,     # lvtn enclosure of gate
    "nwell.1": 0.84,     # nwell width
    "nwell.2a": 1.27,    # nwell spacing
    "npc.1": 0.27,       # npc width
}

# DEVICES the library draws, with the layers that make them
DEVICES = {
    "nfet_01v8_lvt": {"polarity": "n", "implant": "nsdm", "tap_implant": "psdm", "min_l": 0.35},
    "pfet_01v8_lvt": {"polarity": "p", "implant": "psdm", "tap_implant": "nsdm", "min_l": 0.35},
}


def rule(name):
    """Value of a kit rule in um; an unknown name is an error."""
    try:
        return RULES[name]
    except KeyError:
        raise KeyError(f"no rule named {name!r} in the {KIT} rule table") from None


def on_grid(value):
    """True where value lies on the 5 nm manufacturing grid."""
    steps = value / GRID
    return abs(steps - round(steps)) < 1e-6
