from posboost.primitives.mos import nfet_g5v0d10v5
from posboost.primitives.place import body, cover, guard, side_by_side


def build(layout):
    top = layout.create_cell("prim_nfet_g5v0d10v5")
    side_by_side(top, [nfet_g5v0d10v5(layout, 0.42, 0.5, 1), nfet_g5v0d10v5(layout, 8, 1, 2)])
    guard(top, body(top))
    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
