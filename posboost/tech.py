"""SKY130 layers and the design rules that the primitives draw to.

Every length is an integer in database units of 1 nm. Rule names are the kit's.
"""

DBU_UM = 0.001
GRID = 5

LAYERS = {
    "dnwell": (64, 18),
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "licon": (66, 44),
    "li": (67, 20),
    "li.label": (67, 5),
    "li.pin": (67, 16),
    "mcon": (67, 44),
    "met1": (68, 20),
    "met1.label": (68, 5),
    "met1.pin": (68, 16),
    "via": (68, 44),
    "met2": (69, 20),
    "met2.label": (69, 5),
    "met2.pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20),
    "met3.label": (70, 5),
    "met3.pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20),
    "met4.label": (71, 5),
    "met4.pin": (71, 16),
    "capm": (89, 44),
    "hvi": (75, 20),
    "lvtn": (125, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvnative": (81, 60),
}

RULES = {
    # wells
    "nwell.1": 840,           # nwell width
    "nwell.2a": 1270,         # nwell spacing
    "nwell.8": 2000,          # thick-oxide nwell to any other nwell
    # diffusion and tap
    "difftap.1": 150,         # tap width
    "difftap.3": 270,         # diffusion spacing, and diffusion to tap
    "difftap.14": 290,        # thick-oxide diffusion width
    "difftap.15a": 300,       # thick-oxide diffusion spacing
    "difftap.15b": 370,       # thick-oxide n diffusion to p-tap
    "difftap.9": 340,         # n diffusion to nwell
    "difftap.11": 130,        # p-tap to nwell
    "difftap.17": 330,        # nwell overlap of thick-oxide p diffusion
    "difftap.19": 330,        # nwell overlap of thick-oxide n-tap
    "difftap.20": 760,        # diffusion in nwell to p-tap
    # poly
    "poly.1a": 150,
    "poly.2": 210,
    "poly.4": 75,             # poly to diffusion
    "poly.7": 250,            # diffusion overhang of gate
    "poly.8": 130,            # poly overhang of gate
    "poly.l_hv": 500,         # thick-oxide gate length
    # contacts
    "licon.1": 170,
    "licon.2": 170,
    "licon.5a": 40,           # diffusion enclosure of contact
    "licon.5c": 60,           # diffusion enclosure of contact, one direction
    "licon.7": 120,           # tap enclosure of contact, one direction
    "licon.8": 50,            # poly enclosure of contact
    "licon.8a": 80,           # poly enclosure of contact, one direction
    "licon.11": 55,           # diffusion contact to gate
    "licon.14": 190,          # poly contact to diffusion
    "licon.15": 100,          # npc enclosure of poly contact
    "npc.1": 270,
    # local interconnect
    "li.1": 170,
    "li.3": 170,
    "li.5": 80,               # li enclosure of contact, one direction
    "li.6": 56100,            # li area, nm2 / 1000
    "mcon.1": 170,
    "mcon.2": 190,
    # metals
    "met1.1": 140,
    "met1.2": 140,
    "met1.4": 30,
    "met1.5": 60,
    "met1.6": 83000,          # area in 1e-6 um2
    "via.1a": 150,
    "via.2": 170,
    "via.4a": 55,
    "via.5a": 85,
    "met2.1": 140,
    "met2.2": 140,
    "met2.4": 55,
    "met2.5": 85,
    "met2.6": 67600,
    "via2.1a": 200,
    "via2.2": 200,
    "via2.4": 40,
    "via2.5": 85,
    "met3.1": 300,
    "met3.2": 300,
    "met3.4": 65,
    "via3.1": 200,
    "via3.2": 200,
    "via3.4": 60,
    "via3.5": 90,
    "met4.1": 300,
    "met4.2": 300,
    "met4.3": 65,
    # mim
    "capm.1": 1000,
    "capm.2a": 840,
    "capm.2b": 1200,
    "capm.3": 140,
    "capm.4": 140,
    "capm.5": 140,
    "capm.8": 100,
    "capm.11": 1340,
    # implants and markers
    "nsd.1": 380,
    "nsd.2": 380,
    "nsd.5a": 125,            # implant enclosure of diffusion
    "hvi.1": 600,
    "hvi.2a": 700,
    "hvi.4": 180,             # hvi enclosure of diffusion
    "lvtn.1a": 380,
    "lvtn.2": 380,
    "lvtn.4b": 265,           # lvtn enclosure of a native gate
}


def um(value):
    """Micrometres to database units, refusing values off the 5 nm grid."""
    dbu = round(value / DBU_UM)
    if abs(dbu * DBU_UM - value) > 1e-9 or dbu % GRID:
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return dbu


def snap_up(value):
    return -(-value // GRID) * GRID
