import klayout.db as db

from posboost.primitives.mim import cap_mim_m3_1
from posboost.primitives.place import body, guard, place, port

GAP = 3000


def build(layout):
    top = layout.create_cell("prim_cap_mim_m3_1")
    small = cap_mim_m3_1(layout, 1, 1)
    large = cap_mim_m3_1(layout, 20, 20)

    first = place(top, small, 0, 0)
    second = place(top, large, body(small.cell, first).right + GAP, 0)
    for drawn, trans, suffix in ((small, first, "1"), (large, second, "2")):
        port(top, drawn, trans, "T", "T" + suffix)
        port(top, drawn, trans, "B", "B" + suffix)

    guard(top, body(top), margin=1000)
    return top
