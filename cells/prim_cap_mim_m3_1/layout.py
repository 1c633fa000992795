from posboost.primitives.mim import cap_mim_m3_1
from posboost.primitives.place import body, guard, side_by_side


def build(layout):
    top = layout.create_cell("prim_cap_mim_m3_1")
    side_by_side(top, [cap_mim_m3_1(layout, 1, 1), cap_mim_m3_1(layout, 20, 20)], gap=3000)
    guard(top, body(top), margin=1000)
    return top
