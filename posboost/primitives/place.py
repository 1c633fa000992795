"""Placing drawn primitives in a cell, and the pieces every block needs around them."""

import klayout.db as db

from ..tech import GRID, LAYERS, snap_up
from .rings import nwell_ring, ptap_ring
from .route import pin, rect

BODY_LAYERS = ("diff", "tap", "poly", "li", "met1", "met2", "met3", "met4", "capm")


def body(cell, trans=db.Trans()):
    """Bounding box of what a device draws, without implants, wells and markers."""
    box = db.Box()
    layout = cell.layout()
    for name in BODY_LAYERS:
        index = layout.find_layer(*LAYERS[name])
        if index is not None:
            box += cell.bbox_per_layer(index)
    return box.transformed(trans)


def snap_out(box):
    """The smallest box on the grid that holds box."""
    return db.Box(box.left // GRID * GRID, box.bottom // GRID * GRID, snap_up(box.right), snap_up(box.top))


def place(top, drawn, x, y, mirror=False):
    """Put drawn so that its body's lower left corner lands on (x, y)."""
    trans = db.Trans(0, mirror, 0, 0)
    box = body(drawn.cell, trans)
    trans = db.Trans(0, mirror, x - box.left, y - box.bottom)
    top.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    return trans


def riser_point(drawn, name, trans=db.Trans()):
    """Where a MOS terminal's riser lands: the gate pad's centre, the drain bus's centre, the last source strip."""
    _, box = drawn.port(name, trans)
    if name == "S":
        return box.right - 115, box.center().y
    return box.center().x // GRID * GRID, box.center().y


def port(top, drawn, trans, name, net):
    metal, box = drawn.port(name, trans)
    return pin(top, metal, box, net)


def guard(top, inner, net="VSS", margin=400):
    """A p-tap ring round inner, grown by margin, with its net pinned on the lower side."""
    ring = ptap_ring(top.layout(), snap_out(inner.enlarged(margin, margin)), f"{top.name}_ptap_ring")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    metal, side = ring.port("ring")
    pin(top, metal, side, net)
    return ring


def well(top, inner, net, margin=400):
    """An n-well ring round inner, grown by margin; net names the cell, and the caller pins or wires the tap."""
    ring = nwell_ring(top.layout(), snap_out(inner.enlarged(margin, margin)), f"{top.name}_nwell_ring_{net.lower()}")
    top.insert(db.CellInstArray(ring.cell.cell_index(), db.Trans()))
    return ring


def cover(top, layer_name, box):
    """One marker shape over box, so that the pieces below merge into a single region."""
    return rect(top, layer_name, snap_out(box))


def row(top, devices, x=0, y=0, gap=2000):
    """Place devices left to right with gap between their bodies; returns their transformations."""
    placed = []
    for drawn in devices:
        trans = place(top, drawn, x, y)
        placed.append(trans)
        x = body(drawn.cell, trans).right + gap
    return placed


def side_by_side(top, devices, gap=2000):
    """A row of devices, each one's ports pinned with its number: D1, G1, S1, D2, ..."""
    for number, (drawn, trans) in enumerate(zip(devices, row(top, devices, gap=gap)), 1):
        for name in drawn.ports:
            port(top, drawn, trans, name, f"{name}{number}")
    return top
