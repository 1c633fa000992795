import klayout.db as db

from posboost.primitives.mos import nfet_g5v0d10v5
from posboost.primitives.place import body, cover, guard, port
from posboost.tech import LAYERS, RULES


def build(layout):
    """Two thick-oxide nFETs whose drain diffusions face each other at exactly difftap.15a."""
    top = layout.create_cell("prim_hv_diff_spacing")
    left = nfet_g5v0d10v5(layout, 1, 0.5, 1, name="nfet_left")
    right = nfet_g5v0d10v5(layout, 1, 0.5, 1, name="nfet_right")

    diff = layout.find_layer(*LAYERS["diff"])
    edge = left.cell.bbox_per_layer(diff)
    first = db.Trans()
    # the second device is mirrored about x so that its right-hand diffusion edge faces the first's
    mirrored = db.Trans(db.Trans.M90)
    span = right.cell.bbox_per_layer(diff).transformed(mirrored)
    second = db.Trans(db.Trans.M90, edge.right + RULES["difftap.15a"] - span.left, 0)
    top.insert(db.CellInstArray(left.cell.cell_index(), first))
    top.insert(db.CellInstArray(right.cell.cell_index(), second))
    for drawn, trans, suffix in ((left, first, "1"), (right, second, "2")):
        for name in "DGS":
            port(top, drawn, trans, name, name + suffix)

    # one implant over both, so that the gap between the two diffusions holds no implant notch
    implant = db.Box(edge.left, edge.bottom, second.disp.x - span.left + span.right, edge.top)
    cover(top, "nsdm", implant.enlarged(RULES["nsd.5a"], RULES["nsd.5a"]))

    guard(top, body(top))
    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
