from posboost.primitives.mos import nfet_03v3_nvt
from posboost.primitives.place import body, cover, guard, side_by_side


def build(layout):
    top = layout.create_cell("prim_nfet_03v3_nvt")
    side_by_side(top, [nfet_03v3_nvt(layout, 0.42, 0.5, 1), nfet_03v3_nvt(layout, 8, 0.9, 2)])
    guard(top, body(top))
    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
