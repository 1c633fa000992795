"""Thick-oxide MOS devices: fingers with contacted source and drain, a gate strap and the markers.

Sources join on a metal1 bus below the diffusion, drains on a metal1 bus above the gate strap, and the gate
comes out on a metal1 pad left of the first finger. The body is not drawn: it is the ring or well around.
"""

import math

import klayout.db as db

from ..tech import GRID, RULES, um
from . import Drawn
from .bins import check as check_bin
from .route import cut_array, rect

DEVICES = {
    "nfet_g5v0d10v5": {"type": "n", "marks": []},
    "pfet_g5v0d10v5": {"type": "p", "marks": []},
    "nfet_03v3_nvt": {"type": "n", "marks": ["lvtn", "lvnative"]},
}

MIN_WIDTH = 420
MIN_LENGTH = RULES["poly.l_hv"]

# source and drain: contact, its spacing to the gate, and the diffusion beyond it
CONTACT_TO_GATE = 60
END_ENCLOSURE = RULES["licon.5c"]
SD_LENGTH = CONTACT_TO_GATE + RULES["licon.1"] + CONTACT_TO_GATE
CONTACT_PITCH = RULES["mcon.1"] + RULES["mcon.2"]
METAL_STRIP = RULES["mcon.1"] + 2 * RULES["met1.4"]
BUS = 300


def _size(name, value, minimum, unit="um"):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a number")
    if value * 1000 < minimum:
        raise ValueError(f"{name} = {value} {unit} is under the minimum of {minimum / 1000} {unit}")
    try:
        return um(value)
    except ValueError as error:
        raise ValueError(f"{name} = {value} {unit}: {error}") from None


def contact_columns(cell, columns, height):
    """Licon and mcon up each source and drain column of a diffusion height high, with li over them.

    Returns the lowest contact's y and the contacts' span.
    """
    rows = max(1, (height - 2 * RULES["licon.5a"] + RULES["mcon.2"]) // CONTACT_PITCH)
    span = rows * CONTACT_PITCH - RULES["mcon.2"]
    y0 = (height - span) // 2 // GRID * GRID
    for x in columns:
        for row in range(rows):
            y = y0 + row * CONTACT_PITCH
            contact = db.Box(x, y, x + RULES["licon.1"], y + RULES["licon.1"])
            rect(cell, "licon", contact)
            rect(cell, "mcon", contact)
        rect(cell, "li", db.Box(x, y0 - RULES["li.5"], x + RULES["licon.1"], y0 + span + RULES["li.5"]))
    return y0, span


def mos(layout, device, w, l, nf=1, name=None):
    """Draw device with total width w and length l (um) in nf fingers."""
    if device not in DEVICES:
        raise ValueError(f"device {device!r} is not one of {', '.join(DEVICES)}")
    if not isinstance(nf, int) or isinstance(nf, bool) or nf < 1:
        raise ValueError(f"nf = {nf!r} must be a whole number of fingers, at least 1")
    _size("w", w, MIN_WIDTH * nf)
    finger = _size("w / nf", round(w / nf, 6), MIN_WIDTH)
    length = _size("l", l, MIN_LENGTH)
    check_bin(device, w, l, nf)

    kind = DEVICES[device]["type"]
    cell = layout.create_cell(name or f"{device}_w{w:g}_l{l:g}_nf{nf}".replace(".", "p"))

    # fingers along x: sd, gate, sd, gate, ... sd
    pitch = SD_LENGTH + length
    outer = END_ENCLOSURE + RULES["licon.1"] + CONTACT_TO_GATE
    width = 2 * outer + nf * length + (nf - 1) * SD_LENGTH
    diff = rect(cell, "diff", db.Box(0, 0, width, finger))

    gates, columns = [], []
    for index in range(nf):
        x = outer + index * pitch
        gates.append(x)
    columns = [END_ENCLOSURE] + [x + length + CONTACT_TO_GATE for x in gates]

    # contacts over the width of each finger
    y0, span = contact_columns(cell, columns, finger)
    strips = [db.Box(x - RULES["met1.4"], y0 - RULES["met1.5"], x + RULES["licon.1"] + RULES["met1.4"], y0 + span + RULES["met1.5"])
              for x in columns]

    # gate strap in poly with contacts, li along it, metal1 pad at the left end
    contact_y = max(finger + 300, strips[0].top - RULES["met1.5"] + RULES["li.3"] + RULES["li.5"])
    contact_y = -(-contact_y // 5) * 5
    strap = db.Box(gates[0], contact_y - RULES["licon.8a"], gates[-1] + length, contact_y + RULES["licon.1"] + RULES["licon.8a"])
    for x in gates:
        rect(cell, "poly", db.Box(x, -RULES["poly.8"], x + length, strap.bottom))
    head_left = min(gates[0], -560 - RULES["licon.1"])
    rect(cell, "poly", db.Box(head_left, strap.bottom, strap.right, strap.top))
    licons = []
    for x in gates:
        centre = x + length // 2 // 5 * 5
        licons.append(db.Box(centre - 85, contact_y, centre + 85, contact_y + RULES["licon.1"]))
    pad_contact = db.Box(head_left + RULES["licon.8"], contact_y, head_left + RULES["licon.8"] + RULES["licon.1"], contact_y + RULES["licon.1"])
    for box in licons + [pad_contact]:
        rect(cell, "licon", box)
    gate_li = rect(cell, "li", db.Box(head_left + RULES["licon.8"] - RULES["li.5"], contact_y, strap.right - RULES["licon.8"], contact_y + RULES["licon.1"]))
    rect(cell, "npc", db.Box(pad_contact.left - RULES["licon.15"], contact_y - RULES["licon.15"], strap.right + 50, contact_y + RULES["licon.1"] + RULES["licon.15"]))
    rect(cell, "mcon", pad_contact)
    gate_pad = rect(cell, "met1", db.Box(pad_contact.left - RULES["met1.5"], pad_contact.bottom - RULES["met1.5"],
                                         pad_contact.right + RULES["met1.5"], pad_contact.top + RULES["met1.5"]))

    # source bus below, drain bus above the gate pad
    source_top = strips[0].bottom - RULES["met1.2"] - 60
    source_bus = db.Box(strips[0].left, source_top - BUS, strips[-1 if nf % 2 == 0 else -2].right, source_top)
    drain_bottom = gate_pad.top + RULES["met1.2"] + 60
    drain_bus = db.Box(strips[1].left, drain_bottom, strips[-1 if nf % 2 else -2].right, drain_bottom + BUS)
    for index, strip in enumerate(strips):
        if index % 2 == 0:
            rect(cell, "met1", db.Box(strip.left, source_bus.bottom, strip.right, strip.top))
        else:
            rect(cell, "met1", db.Box(strip.left, strip.bottom, strip.right, drain_bus.top))
    rect(cell, "met1", source_bus)
    rect(cell, "met1", drain_bus)

    # implants and markers
    implant = diff.enlarged(RULES["nsd.5a"], RULES["nsd.5a"])
    rect(cell, "nsdm" if kind == "n" else "psdm", implant)
    outline = cell.bbox()
    rect(cell, "hvi", outline.enlarged(RULES["hvi.4"], RULES["hvi.4"]))
    for mark in DEVICES[device]["marks"]:
        rect(cell, mark, db.Box(diff.left, -RULES["poly.8"], diff.right, finger + RULES["poly.8"]).enlarged(RULES["lvtn.4b"], RULES["lvtn.4b"]))
    if kind == "p":
        rect(cell, "nwell", diff.enlarged(RULES["difftap.17"], RULES["difftap.17"]))

    record = {"device": device, "model": f"sky130_fd_pr__{device}", "w": w, "l": l, "nf": nf}
    ports = {"S": ("met1", source_bus), "D": ("met1", drain_bus), "G": ("met1", gate_pad)}
    return Drawn(cell, ports, record)


def nfet_g5v0d10v5(layout, w, l, nf=1, name=None):
    return mos(layout, "nfet_g5v0d10v5", w, l, nf, name)


def pfet_g5v0d10v5(layout, w, l, nf=1, name=None):
    return mos(layout, "pfet_g5v0d10v5", w, l, nf, name)


def nfet_03v3_nvt(layout, w, l, nf=1, name=None):
    return mos(layout, "nfet_03v3_nvt", w, l, nf, name)
