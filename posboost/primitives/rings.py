"""Guard rings: p-tap in the substrate, and n-tap in an n-well. Both are closed and contacted on metal1."""

import klayout.db as db

from ..tech import RULES
from . import Drawn
from .route import cut_array, rect

RING_WIDTH = 290
CONTACT_PITCH = RULES["mcon.1"] + RULES["mcon.2"]

# space from the ring's tap to what it encloses
CLEAR_N_DIFF = RULES["difftap.15b"]          # n diffusion inside a p-tap ring
CLEAR_P_TAP_TO_N_WELL_TAP = RULES["difftap.20"]


def _sides(inner, width):
    outer = inner.enlarged(width, width)
    return outer, [
        db.Box(outer.left, outer.bottom, outer.right, inner.bottom),
        db.Box(outer.left, inner.top, outer.right, outer.top),
        db.Box(outer.left, inner.bottom, inner.left, inner.top),
        db.Box(inner.right, inner.bottom, outer.right, inner.top),
    ]


def _ring(layout, name, inner, implant, well):
    for value in (inner.left, inner.bottom, inner.right, inner.top):
        if value % 5:
            raise ValueError(f"ring {name}: inner box {inner} is off the 5 nm grid")
    if min(inner.width(), inner.height()) < RULES["licon.1"]:
        raise ValueError(f"ring {name}: inner box {inner} is narrower than {RULES['licon.1']} nm")
    cell = layout.create_cell(name)
    outer, sides = _sides(inner, RING_WIDTH)
    enclosure = (RING_WIDTH - RULES["licon.1"]) // 2
    for side in sides:
        rect(cell, "tap", side)
        rect(cell, "li", side)
        rect(cell, "met1", side)
    # contacts along each side, clear of the corners so the four rows never crowd each other
    for horizontal, side in zip((True, True, False, False), sides):
        if horizontal:
            run = db.Box(side.left + RULES["licon.7"], side.bottom, side.right - RULES["licon.7"], side.top)
            cut_array(cell, "licon", run, RULES["licon.1"], RULES["mcon.2"], 0, enclosure)
            cut_array(cell, "mcon", run, RULES["mcon.1"], RULES["mcon.2"], 0, enclosure)
        else:
            run = db.Box(side.left, side.bottom + RULES["licon.7"] + CONTACT_PITCH, side.right, side.top - RULES["licon.7"] - CONTACT_PITCH)
            if run.height() >= RULES["licon.1"]:
                cut_array(cell, "licon", run, RULES["licon.1"], RULES["mcon.2"], enclosure, 0)
                cut_array(cell, "mcon", run, RULES["mcon.1"], RULES["mcon.2"], enclosure, 0)
    # the implant is a ring too, so that devices inside keep their own
    grown = RULES["nsd.5a"]
    for side in _sides(inner.enlarged(-grown, -grown), RING_WIDTH + 2 * grown)[1]:
        rect(cell, implant, side)
    if well:
        rect(cell, "nwell", outer.enlarged(RULES["difftap.19"], RULES["difftap.19"]))
    rect(cell, "hvi", outer.enlarged(RULES["hvi.4"] + (RULES["difftap.19"] if well else 0), RULES["hvi.4"] + (RULES["difftap.19"] if well else 0)))
    return cell, outer, sides


def ptap_ring(layout, inner, name="ptap_ring"):
    """A closed p-tap ring whose tap starts at the edge of inner (a db.Box in nm)."""
    cell, outer, sides = _ring(layout, name, inner, "psdm", well=False)
    return Drawn(cell, {"ring": ("met1", sides[0]), "outer": ("met1", outer)}, {"device": "ptap_ring", "inner": inner, "width": RING_WIDTH})


def nwell_ring(layout, inner, name="nwell_ring"):
    """A closed n-tap ring in an n-well that covers the ring and all it encloses."""
    cell, outer, sides = _ring(layout, name, inner, "nsdm", well=True)
    well = outer.enlarged(RULES["difftap.19"], RULES["difftap.19"])
    return Drawn(cell, {"ring": ("met1", sides[0]), "outer": ("met1", outer), "well": ("nwell", well)},
                 {"device": "nwell_ring", "inner": inner, "width": RING_WIDTH})
