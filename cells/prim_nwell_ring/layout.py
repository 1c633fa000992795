from posboost.primitives.mos import pfet_g5v0d10v5
from posboost.primitives.place import body, cover, guard, place, port, well
from posboost.primitives.route import pin


def build(layout):
    """An n-well ring as the body tie of the one pFET in its well, inside a p-tap ring."""
    top = layout.create_cell("prim_nwell_ring")
    device = pfet_g5v0d10v5(layout, 0.42, 0.5, 1)
    trans = place(top, device, 0, 0)
    for name in device.ports:
        port(top, device, trans, name, name)
    metal, side = well(top, body(top), "VNW").port("ring")
    pin(top, metal, side, "VNW")
    guard(top, top.bbox(), margin=800)
    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
