import klayout.db as db

from posboost.primitives.mim import mim_array
from posboost.primitives.place import body, guard, place, port
from posboost.primitives.route import rect, stack


def build(layout):
    top = layout.create_cell("prim_mim_array")
    array = mim_array(layout, 5, 5, 2, 2)
    trans = place(top, array, 0, 0)
    port(top, array, trans, "T", "T")
    port(top, array, trans, "B", "B")

    ring = guard(top, body(top), margin=1000)

    # dummies go to the ring: metal2 from the dummy ring down to the guard ring's metal1 on the left
    metal, dummy = array.port("DUMMY", trans)
    _, outer = ring.port("outer")
    tie = db.Box(outer.left, dummy.center().y - 200, dummy.right, dummy.center().y + 200)
    tie = db.Box(tie.left, tie.bottom // 5 * 5, tie.right, tie.top // 5 * 5)
    rect(top, "met2", tie)
    landing = db.Box(outer.left, tie.bottom, outer.left + 330, tie.top)
    rect(top, "met1", landing)
    stack(top, "met1", "met2", landing)
    return top
