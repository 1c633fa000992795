import klayout.db as db

from posboost.primitives.place import cover, guard


def build(layout):
    top = layout.create_cell("prim_ptap_ring")
    guard(top, db.Box(0, 0, 3000, 2000), margin=0)
    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
