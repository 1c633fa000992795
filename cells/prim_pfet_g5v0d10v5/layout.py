from posboost.primitives.mos import pfet_g5v0d10v5
from posboost.primitives.place import body, cover, guard, side_by_side, well
from posboost.primitives.route import pin


def build(layout):
    top = layout.create_cell("prim_pfet_g5v0d10v5")
    side_by_side(top, [pfet_g5v0d10v5(layout, 0.42, 0.5, 1), pfet_g5v0d10v5(layout, 8, 1, 2)])
    metal, side = well(top, body(top), "VNW").port("ring")
    pin(top, metal, side, "VNW")
    guard(top, body(top), margin=800)
    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
