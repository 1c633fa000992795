import klayout.db as db

from posboost.primitives.mos import nfet_g5v0d10v5
from posboost.primitives.place import body, cover, guard, place, port

GAP = 2000


def build(layout):
    top = layout.create_cell("prim_nfet_g5v0d10v5")
    small = nfet_g5v0d10v5(layout, 0.42, 0.5, 1)
    large = nfet_g5v0d10v5(layout, 8, 1, 2)

    first = place(top, small, 0, 0)
    second = place(top, large, body(small.cell, first).right + GAP, 0)
    for drawn, trans, suffix in ((small, first, "1"), (large, second, "2")):
        for name in "DGS":
            port(top, drawn, trans, name, name + suffix)

    guard(top, body(top))
    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
