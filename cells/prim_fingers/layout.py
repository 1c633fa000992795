import pathlib

import klayout.db as db

from posboost.devices import load
from posboost.primitives.fingers import finger_row, jumper, tie
from posboost.primitives.place import body, cover, place, snap_out
from posboost.primitives.rings import ptap_ring
from posboost.primitives.route import pin
from posboost.tech import RULES

ROW_GAP = 1000            # pair's body to the loads' n-well ring
GUARD_MARGIN = 800


def rows(layout):
    """The input pair, with its outputs' buses on top, and the loads."""
    _, devices, _, _ = load(pathlib.Path(__file__).parent)
    pair = finger_row(layout, "prim_fingers_pair", [device for device in devices if device.kind == "n"],
                      above=("XA", "XB"))
    loads = finger_row(layout, "prim_fingers_loads", [device for device in devices if device.kind == "p"])
    return pair, loads


def build(layout):
    top = layout.create_cell("prim_fingers")

    # loads above the pair, their left ends aligned
    pair, loads = rows(layout)
    top.insert(db.CellInstArray(pair.cell.cell_index(), db.Trans()))
    trans = place(top, loads, body(loads.cell).left, body(pair.cell).top + ROW_GAP)

    # outputs joined on metal3
    joins = {net: jumper(top, pair.port(net)[1], loads.port(net, trans)[1]) for net in ("XA", "XB")}

    # p-tap ring, and the dummies' gate bus tied to its left side
    ring = ptap_ring(layout, snap_out(body(top).enlarged(GUARD_MARGIN, GUARD_MARGIN)), "prim_fingers_ptap_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    tie(top, pair.port("VSS")[1], ring.port("outer")[1])

    for net in ("VSS", "INP", "INN", "TAIL"):
        pin(top, "met2", pair.port(net)[1], net)
    pin(top, "met2", loads.port("VDD", trans)[1], "VDD")
    for net, box in joins.items():
        pin(top, "met3", box, net)

    cover(top, "hvi", top.bbox().enlarged(RULES["hvi.4"], RULES["hvi.4"]))
    return top
