from posboost.primitives.mos import nfet_g5v0d10v5
from posboost.primitives.place import body, cover, guard, place, port


def build(layout):
    """A p-tap ring as the body tie of the one nFET it guards."""
    top = layout.create_cell("prim_ptap_ring")
    device = nfet_g5v0d10v5(layout, 0.42, 0.5, 1)
    trans = place(top, device, 0, 0)
    for name in device.ports:
        port(top, device, trans, name, name)
    guard(top, body(top))
    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
