"""Contacts, via stacks, straps and pins."""

import klayout.db as db

from ..tech import GRID, LAYERS, RULES

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut layer, cut size, cut spacing, enclosure by the layer below, enclosure by the layer above
CUTS = {
    "li": ("licon", RULES["licon.1"], RULES["licon.2"], None, RULES["li.5"]),
    "met1": ("mcon", RULES["mcon.1"], RULES["mcon.2"], 0, RULES["met1.5"]),
    "met2": ("via", RULES["via.1a"], RULES["via.2"], RULES["via.5a"], RULES["met2.5"]),
    "met3": ("via2", RULES["via2.1a"], RULES["via2.2"], RULES["via2.5"], RULES["met3.4"]),
    "met4": ("via3", RULES["via3.1"], RULES["via3.2"], RULES["via3.5"], RULES["met4.3"]),
}

# enclosure of a licon by the layer that it lands on
LANDING = {"diff": RULES["licon.5c"], "tap": RULES["licon.7"], "poly": RULES["licon.8a"]}


def layer(cell, name):
    return cell.layout().layer(*LAYERS[name])


def rect(cell, name, box):
    """Draw a box on a named layer; boxes must lie on the 5 nm grid."""
    for value in (box.left, box.bottom, box.right, box.top):
        if value % GRID:
            raise ValueError(f"{name} box {box} is off the {GRID} nm grid")
    cell.shapes(layer(cell, name)).insert(box)
    return box


def cut_array(cell, name, box, size, space, inset_x, inset_y=None):
    """Fill box, less its insets, with as many cuts as fit, centred; returns the number drawn."""
    inset_y = inset_x if inset_y is None else inset_y
    inner = db.Box(box.left + inset_x, box.bottom + inset_y, box.right - inset_x, box.top - inset_y)
    pitch = size + space
    columns = (inner.width() + space) // pitch
    rows = (inner.height() + space) // pitch
    if columns < 1 or rows < 1:
        raise ValueError(f"{name} does not fit in {box} with insets {inset_x}, {inset_y}")
    span_x, span_y = columns * pitch - space, rows * pitch - space
    x0 = inner.left + (inner.width() - span_x) // 2 // GRID * GRID
    y0 = inner.bottom + (inner.height() - span_y) // 2 // GRID * GRID
    for column in range(columns):
        for row in range(rows):
            x, y = x0 + column * pitch, y0 + row * pitch
            rect(cell, name, db.Box(x, y, x + size, y + size))
    return columns * rows


def stack(cell, bottom, top, box):
    """Cuts and metal from bottom (diff, tap, poly or a metal) up to top, all over one box."""
    start = 0 if bottom in LANDING else METALS.index(bottom) + 1
    stop = METALS.index(top)
    if stop < start:
        raise ValueError(f"cannot stack from {bottom} up to {top}")
    for metal in METALS[start:stop + 1]:
        cut, size, space, below, above = CUTS[metal]
        below = LANDING[bottom] if metal == "li" else below
        inset = max(below, above)
        cut_array(cell, cut, box, size, space, inset)
        rect(cell, metal, box)
    return box


def minimum_stack(bottom, top):
    """Smallest square that stack() can fill from bottom to top."""
    start = 0 if bottom in LANDING else METALS.index(bottom) + 1
    side = 0
    for metal in METALS[start:METALS.index(top) + 1]:
        _, size, _, below, above = CUTS[metal]
        below = LANDING[bottom] if metal == "li" else below
        side = max(side, size + 2 * max(below, above))
    return side


def pin(cell, metal, box, net):
    """A port: pin shape and label on the same metal."""
    rect(cell, metal, box)
    cell.shapes(layer(cell, metal + ".pin")).insert(box)
    label(cell, metal, box.center(), net)
    return box


def label(cell, metal, point, net):
    """A net name without a pin, for nets that a bench probes."""
    cell.shapes(layer(cell, metal + ".label")).insert(db.Text(net, db.Trans(point.x // GRID * GRID, point.y // GRID * GRID)))


def square(x, y, side):
    """A side x side box centred on (x, y), snapped to the grid."""
    half = side // 2
    x0, y0 = (x - half) // GRID * GRID, (y - half) // GRID * GRID
    return db.Box(x0, y0, x0 + -(-side // GRID) * GRID, y0 + -(-side // GRID) * GRID)


def riser(cell, x, y_from, y_to, end="met3", width=300):
    """A metal2 riser at x from a via on metal1 at y_from up to a via on end at y_to."""
    bottom = square(x, y_from, minimum_stack("met1", "met2"))
    rect(cell, "met1", bottom)
    stack(cell, "met1", "met2", bottom)
    top = square(x, y_to, minimum_stack("met2", end))
    rect(cell, "met2", top)
    stack(cell, "met2", end, top)
    low, high = sorted((y_from, y_to))
    half = width // 2 // GRID * GRID
    rect(cell, "met2", db.Box(x - half, low // GRID * GRID, x + half, -(-high // GRID) * GRID))
    return top


def check_pitch(xs, pitch, where=""):
    """Refuse riser positions closer than pitch; where names the cell in the message."""
    ordered = sorted(xs)
    for a, b in zip(ordered, ordered[1:]):
        if b - a < pitch:
            raise ValueError(f"{where}risers at x = {a} and {b} nm are closer than {pitch} nm")
