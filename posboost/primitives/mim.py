"""cap_mim_m3_1: a unit, and an array of units with a ring of dummy units.

The top plate (capm, met4) comes first in the model; it carries the quiet node. The bottom plate is metal3.
"""

import math

import klayout.db as db

from ..tech import RULES, um
from . import Drawn
from .route import cut_array, rect, stack

MIN_SIDE = RULES["capm.1"]
MAX_ASPECT = 20
PLATE = RULES["capm.3"]
TAB = 600


def _side(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a number")
    if value * 1000 < MIN_SIDE:
        raise ValueError(f"{name} = {value} um is under the capm.1 minimum of {MIN_SIDE / 1000} um")
    try:
        return um(value)
    except ValueError as error:
        raise ValueError(f"{name} = {value} um: {error}") from None


def _unit(cell, origin, width, length, top_metal=True):
    """capm with its via3 array and met4; returns (capm box, met3 plate box)."""
    capm = rect(cell, "capm", db.Box(origin[0], origin[1], origin[0] + width, origin[1] + length))
    cut_array(cell, "via3", capm, RULES["via3.1"], RULES["via3.2"], RULES["capm.4"])
    if top_metal:
        rect(cell, "met4", capm)
    return capm, capm.enlarged(PLATE, PLATE)


def cap_mim_m3_1(layout, w, l, name=None):
    """One unit of w by l um, bottom plate with a metal3 tab on the left."""
    width, length = _side("w", w), _side("l", l)
    if max(width, length) > MAX_ASPECT * min(width, length):
        raise ValueError(f"w / l = {w} / {l} is beyond the aspect ratio of {MAX_ASPECT}")
    cell = layout.create_cell(name or f"cap_mim_m3_1_w{w:g}_l{l:g}".replace(".", "p"))
    capm, plate = _unit(cell, (0, 0), width, length)
    rect(cell, "met3", plate)
    tab = rect(cell, "met3", db.Box(plate.left - TAB, plate.bottom, plate.left, plate.top))
    record = {"device": "cap_mim_m3_1", "model": "sky130_fd_pr__cap_mim_m3_1", "w": w, "l": l}
    return Drawn(cell, {"T": ("met4", capm), "B": ("met3", tab)}, record)


def mim_array(layout, w, l, columns, rows, name=None):
    """columns x rows active units in parallel inside one ring of dummy units.

    Active units share one bottom plate, which leaves on metal1 through via2 and via in a tab left of the
    units. Their top plates join on metal4 and leave to the right between the first two right-hand dummies.
    Each dummy ties its plates together with via3 on its outer side, and a metal2 ring under those ties
    joins the dummies.
    """
    width, length = _side("w", w), _side("l", l)
    for label, count in (("columns", columns), ("rows", rows)):
        if not isinstance(count, int) or isinstance(count, bool) or count < 1:
            raise ValueError(f"{label} = {count!r} must be a whole number, at least 1")
    cell = layout.create_cell(name or f"mim_array_w{w:g}_l{l:g}_{columns}x{rows}".replace(".", "p"))
    tab = 500
    space = 2 * PLATE + RULES["capm.2b"] + tab
    pitch_x, pitch_y = width + space, length + space
    tie = 2 * 140 + RULES["via3.1"]
    strap = 2 * RULES["met4.1"]

    # active units: one bottom plate, metal4 joined down each column
    tops = {}
    for column in range(columns):
        for row in range(rows):
            tops[column, row] = _unit(cell, (column * pitch_x, row * pitch_y), width, length)[0]
    plate = db.Box(-PLATE - tab, -PLATE, (columns - 1) * pitch_x + width + PLATE, (rows - 1) * pitch_y + length + PLATE)
    rect(cell, "met3", plate)
    strap_y = -space // 2 // 5 * 5
    for column in range(columns):
        centre = column * pitch_x + width // 2 // 5 * 5
        half = min(width, 2 * strap) // 2 // 5 * 5
        rect(cell, "met4", db.Box(centre - half, strap_y, centre + half, (rows - 1) * pitch_y + length))

    # dummies, each with a tie on its outer side
    ties = []
    for column in range(-1, columns + 1):
        for row in range(-1, rows + 1):
            if 0 <= column < columns and 0 <= row < rows:
                continue
            capm, unit_plate = _unit(cell, (column * pitch_x, row * pitch_y), width, length, top_metal=False)
            if column == -1:
                box = db.Box(unit_plate.left - tie, capm.bottom, unit_plate.left, capm.top)
            elif column == columns:
                box = db.Box(unit_plate.right, capm.bottom, unit_plate.right + tie, capm.top)
            elif row == -1:
                box = db.Box(capm.left, unit_plate.bottom - tie, capm.right, unit_plate.bottom)
            else:
                box = db.Box(capm.left, unit_plate.top, capm.right, unit_plate.top + tie)
            rect(cell, "met3", unit_plate + box)
            rect(cell, "met4", capm + box)
            cut_array(cell, "via3", box, RULES["via3.1"], RULES["via3.2"], 140)
            cut_array(cell, "via2", box, RULES["via2.1a"], RULES["via2.2"], 140)
            ties.append(box)

    # metal2 ring under the ties
    left = min(box.left for box in ties)
    right = max(box.right for box in ties)
    bottom = min(box.bottom for box in ties)
    top = max(box.top for box in ties)
    ring = [db.Box(left, bottom, left + tie, top), db.Box(right - tie, bottom, right, top),
            db.Box(left, bottom, right, bottom + tie), db.Box(left, top - tie, right, top)]
    for side in ring:
        rect(cell, "met2", side)

    # bottom plate out on metal1, top plate out on metal4
    via_tab = db.Box(plate.left, 0, plate.left + tab, min(length, 2 * tab))
    cut_array(cell, "via2", via_tab, RULES["via2.1a"], RULES["via2.2"], RULES["via2.5"])
    rect(cell, "met2", via_tab)
    cut_array(cell, "via", via_tab, RULES["via.1a"], RULES["via.2"], RULES["via.5a"])
    bottom_port = rect(cell, "met1", db.Box(left - 2 * tab, via_tab.bottom, via_tab.right, via_tab.top))
    top_port = rect(cell, "met4", db.Box(0, strap_y - strap // 2, right + 2 * tab, strap_y + strap // 2))
    ports = {
        "T": ("met4", db.Box(right + tab, top_port.bottom, top_port.right, top_port.top)),
        "B": ("met1", db.Box(bottom_port.left, bottom_port.bottom, left - tab, bottom_port.top)),
        "DUMMY": ("met2", ring[0]),
    }
    record = {"device": "cap_mim_m3_1", "model": "sky130_fd_pr__cap_mim_m3_1", "w": w, "l": l,
              "active": columns * rows, "dummies": len(ties)}
    return Drawn(cell, ports, record)
