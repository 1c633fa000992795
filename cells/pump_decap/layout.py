import pathlib

import klayout.db as db

from posboost.devices import load
from posboost.primitives.mim import mim_array
from posboost.primitives.place import body, guard, place
from posboost.primitives.route import pin, rect, stack
from posboost.tech import GRID

COLUMNS, ROWS = 10, 9
GUARD_MARGIN = 400
TIE = 400                 # metal2 from the dummy ring to the guard ring
LANDING = 330             # metal1 under the tie's via on the guard ring


def draw(layout, w, l, columns, rows, name="pump_decap"):
    top = layout.create_cell(name)
    array = mim_array(layout, w, l, columns, rows, name=f"{name}_array")
    trans = place(top, array, 0, 0)
    ring = guard(top, body(top), margin=GUARD_MARGIN)
    _, outer = ring.port("outer")

    # bottom plate on metal1 straight into the guard ring
    _, plate = array.port("B", trans)
    rect(top, "met1", db.Box(outer.left, plate.bottom, plate.right, plate.top))

    # dummies: metal2 from the dummy ring across to a via on the guard ring's left side
    _, dummy = array.port("DUMMY", trans)
    y = dummy.center().y // GRID * GRID
    rect(top, "met2", db.Box(outer.left, y - TIE // 2, dummy.right, y + TIE // 2))
    landing = db.Box(outer.left, y - TIE // 2, outer.left + LANDING, y + TIE // 2)
    rect(top, "met1", landing)
    stack(top, "met1", "met2", landing)

    # top plate on a metal4 bar down the right edge, over the guard ring, for the strap of the block above
    _, plate = array.port("T", trans)
    edge = top.bbox().right
    pin(top, "met4", db.Box(plate.left, outer.bottom, edge, outer.top), "VPP")
    return top


def build(layout):
    _, _, _, capacitors = load(pathlib.Path(__file__).parent)
    if len(capacitors) != COLUMNS * ROWS or len({(unit.w, unit.l) for unit in capacitors}) != 1:
        raise ValueError(f"devices.py must list {COLUMNS * ROWS} equal units for the {COLUMNS} x {ROWS} array")
    return draw(layout, capacitors[0].w, capacitors[0].l, COLUMNS, ROWS)
