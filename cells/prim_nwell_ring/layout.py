import klayout.db as db

from posboost.primitives.place import cover, guard, well
from posboost.primitives.route import pin


def build(layout):
    top = layout.create_cell("prim_nwell_ring")
    ring = well(top, db.Box(0, 0, 3000, 2000), "VNW", margin=0)
    metal, side = ring.port("ring")
    pin(top, metal, side, "VNW")
    guard(top, top.bbox(), margin=800)
    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
