"""Matched devices as fingers of one diffusion, for analog stages with small inner nodes.

Neighbouring fingers share their source or drain strip, and each device is flipped so that its outer strips
match its neighbours. Every net of the row, strip or gate, has one metal2 bus above or below the row. Strips
rise to their bus in metal1. Gates come out in poly to contacted straps above and below the diffusion, and
each strap is tapped once by a metal1 riser.
"""

from itertools import product
from typing import NamedTuple

import klayout.db as db

from ..devices import Device
from ..tech import GRID, RULES, snap_up
from . import Drawn
from .bins import check as check_bin
from .mos import CONTACT_TO_GATE, DEVICES, END_ENCLOSURE, MIN_LENGTH, MIN_WIDTH, SD_LENGTH, _size, contact_columns
from .place import body, well
from .rings import RING_WIDTH
from .route import rect

# a bus this tall takes met2.5 across its vias, so that its ends need only met2.4 and stay over the diffusion
BUS = RULES["via.1a"] + 2 * RULES["met2.5"]
BUS_PITCH = BUS + RULES["met2.2"]
RISER = RULES["mcon.1"] + 2 * RULES["met1.4"]
LANDING_WIDTH = RULES["via.1a"] + 2 * RULES["via.4a"]
LANDING_HEIGHT = RULES["via.1a"] + 2 * RULES["via.5a"]
SHORTEST_BUS = RULES["via2.1a"] + 2 * RULES["via2.5"]
VIA2 = RULES["via2.1a"]
JUMPER = VIA2 + 2 * RULES["met3.4"]
GATE_LI = 40              # li beyond a gate contact, along y
WELL_MARGIN = 400
MAX_GATE_NETS = 10

# a gate contact's distance from the diffusion: the other side's poly overhang, poly spacing, contact enclosure
POLY_CLEAR = RULES["poly.8"] + RULES["poly.2"] + RULES["licon.8a"]


def snap_down(value):
    return value // GRID * GRID


class Finger(NamedTuple):
    device: Device
    gate: str
    left: str
    right: str
    flipped: bool         # drain on the left


def _devices(name, devices):
    checked = []
    for entry in devices:
        if not isinstance(entry, Device):
            if not isinstance(entry, (tuple, list)) or len(entry) not in (8, 9):
                raise ValueError(f"{name}: {entry!r} is not a device (name, device, w, l, nf, drain, gate, source)")
            entry = Device(*entry)
        if entry.device not in DEVICES:
            raise ValueError(f"{name}: {entry.name}: device {entry.device!r} is not one of {', '.join(DEVICES)}")
        try:
            check_bin(entry.device, entry.w, entry.l, entry.nf)
        except ValueError as error:
            raise ValueError(f"{name}: {entry.name}: {error}") from None
        checked.append(entry)
    if not checked:
        raise ValueError(f"{name}: no devices given")

    first = checked[0]
    width = _size("w / nf", round(first.w / first.nf, 6), MIN_WIDTH)
    for device in checked[1:]:
        if device.device != first.device:
            raise ValueError(f"{name}: {device.name} is a {device.device}, and {first.name} a {first.device}")
        if _size("w / nf", round(device.w / device.nf, 6), MIN_WIDTH) != width:
            raise ValueError(f"{name}: {device.name} has fingers {device.w / device.nf:g} um wide, "
                             f"and {first.name} {first.w / first.nf:g} um")
        if _size("l", device.l, MIN_LENGTH) != _size("l", first.l, MIN_LENGTH):
            raise ValueError(f"{name}: {device.name} has L = {device.l:g} um, and {first.name} L = {first.l:g} um")
        if device.body != first.body:
            raise ValueError(f"{name}: {device.name} has its body on {device.body}, and {first.name} on {first.body}")
    return checked


def fingers(name, devices):
    """The fingers of devices left to right, each device flipped so that neighbours share a strip."""
    furthest = (-1, None)
    for start in ("S", "D"):
        found, shared, previous = [], None, None
        for index, device in enumerate(devices):
            nets = {"S": device.source, "D": device.drain}
            if shared is None:
                left = start
            elif device.source == shared:
                left = "S"
            elif device.drain == shared:
                left = "D"
            else:
                if index > furthest[0]:
                    furthest = (index, f"{name}: {device.name} (drain {device.drain}, source {device.source}) "
                                       f"cannot share the {shared} strip of {previous.name}")
                break
            right = "D" if left == "S" else "S"
            for number in range(device.nf):
                near, far = (left, right) if number % 2 == 0 else (right, left)
                found.append(Finger(device, device.gate, nets[near], nets[far], near == "D" and nets["D"] != nets["S"]))
            shared, previous = found[-1].right, device
        else:
            return found
    raise ValueError(furthest[1])


def straps(gates, sides):
    """Runs of fingers on one side whose gates share a net: (side, net, finger indices)."""
    found = []
    for side in ("top", "bottom"):
        for index, net in enumerate(gates):
            if sides[net] != side:
                continue
            if found and found[-1][0] == side and found[-1][1] == net:
                found[-1][2].append(index)
            else:
                found.append((side, net, [index]))
    return found


def gate_sides(name, gates):
    """Top or bottom for each gate net: the fewest straps, then the shortest, then nets shared evenly."""
    nets = list(dict.fromkeys(gates))
    if len(nets) > MAX_GATE_NETS:
        raise ValueError(f"{name}: {len(nets)} gate nets, more than the {MAX_GATE_NETS} that a row can sort")
    best = None
    for choice in product(("top", "bottom"), repeat=len(nets)):
        sides = dict(zip(nets, choice))
        runs = straps(gates, sides)
        top = sum(side == "top" for side in choice)
        cost = (len(runs), sum(run[-1] - run[0] for _, _, run in runs), abs(2 * top - len(nets)))
        if best is None or cost < best[0]:
            best = (cost, sides, runs)
    return best[1], best[2]


def tie(cell, bus, ring):
    """Metal2 from the left end of bus to a via on the left side of a ring whose outer box is ring."""
    x = ring.left + RING_WIDTH // 2 // GRID * GRID
    y = bus.center().y
    half = RULES["via.1a"] // 2
    rect(cell, "via", db.Box(x - half, y - half, x + half, y + half))
    return rect(cell, "met2", db.Box(x - half - RULES["met2.5"], bus.bottom, bus.left, bus.top))


def jumper(cell, lower, upper, x=None):
    """Metal3 from one metal2 bus up to another, at x or else at the middle of their common span."""
    left, right = max(lower.left, upper.left), min(lower.right, upper.right)
    if x is None:
        if right - left < SHORTEST_BUS:
            raise ValueError(f"buses {lower} and {upper} overlap too little for a via2")
        x = snap_down((left + right) // 2)
    elif not left + SHORTEST_BUS // 2 <= x <= right - SHORTEST_BUS // 2:
        raise ValueError(f"a via2 at x = {x} does not land on both buses {lower} and {upper}")
    for y in (lower.center().y, upper.center().y):
        rect(cell, "via2", db.Box(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2))
    half = JUMPER // 2
    low, high = sorted((lower.center().y, upper.center().y))
    return rect(cell, "met3", db.Box(x - half, low - half, x + half, high + half))


def finger_row(layout, name, devices, above=(), below=()):
    """Draw devices (device-list entries of one model, finger width and length) as one row of fingers.

    above and below name strip nets whose buses must lie on that side, and the other strip nets go to the side
    with fewer buses. Returns a Drawn whose ports hold each net's metal2 bus, and the well net's for a pFET row.
    """
    devices = _devices(name, devices)
    first = devices[0]
    kind = DEVICES[first.device]["type"]
    height = _size("w / nf", round(first.w / first.nf, 6), MIN_WIDTH)
    length = _size("l", first.l, MIN_LENGTH)
    row = fingers(name, devices)
    strips = [row[0].left] + [finger.right for finger in row]
    gates = [finger.gate for finger in row]
    sides, runs = gate_sides(name, gates)

    # strip nets' buses: the caller's side, else the side with fewer buses
    chosen = {}
    for side, nets in (("top", above), ("bottom", below)):
        for net in nets:
            if net not in strips or net in sides:
                raise ValueError(f"{name}: {net} is not a strip net of its own, so its bus cannot be placed {side}")
            if net in chosen:
                raise ValueError(f"{name}: {net} asked both above and below")
            chosen[net] = side
    order = {"top": [], "bottom": []}
    for net in dict.fromkeys(gates):
        order[sides[net]].append(net)
    for net in dict.fromkeys(strips):
        if net in sides:
            continue
        side = chosen.get(net)
        if side is None:
            side = "top" if len(order["top"]) <= len(order["bottom"]) else "bottom"
        order[side].append(net)
    bus_side = {net: side for side, nets in order.items() for net in nets}

    cell = layout.create_cell(name)

    # fingers along x as in mos(): strip, gate, strip, ... strip
    count = len(row)
    pitch = SD_LENGTH + length
    outer = END_ENCLOSURE + RULES["licon.1"] + CONTACT_TO_GATE
    width = 2 * outer + count * length + (count - 1) * SD_LENGTH
    diff = rect(cell, "diff", db.Box(0, 0, width, height))
    gate_x = [outer + index * pitch for index in range(count)]
    columns = [END_ENCLOSURE] + [x + length + CONTACT_TO_GATE for x in gate_x]
    centres = [x + RULES["licon.1"] // 2 for x in columns]
    gate_centres = [x + length // 2 // GRID * GRID for x in gate_x]

    # strip contacts over the finger width
    y0, span = contact_columns(cell, columns, height)

    # gate contact rows, clear of the strips' li and of the other side's poly
    li_clear = RULES["li.5"] + RULES["li.3"] + GATE_LI
    contact_y = {
        "top": snap_up(max(height + POLY_CLEAR, y0 + span + li_clear)),
        "bottom": snap_down(min(-POLY_CLEAR, y0 - li_clear)) - RULES["licon.1"],
    }
    enclosure = RULES["licon.8a"]
    for index, x in enumerate(gate_x):
        y = contact_y[sides[gates[index]]]
        if sides[gates[index]] == "top":
            rect(cell, "poly", db.Box(x, -RULES["poly.8"], x + length, y - enclosure))
        else:
            rect(cell, "poly", db.Box(x, y + RULES["licon.1"] + enclosure, x + length, height + RULES["poly.8"]))

    # straps: poly, a contact on each gate, li along them, and one tap
    taps = []             # (net, x, metal1 box)
    for side, net, indices in runs:
        y = contact_y[side]
        left, right = gate_x[indices[0]], gate_x[indices[-1]] + length
        rect(cell, "poly", db.Box(left, y - enclosure, right, y + RULES["licon.1"] + enclosure))
        half = RULES["licon.1"] // 2
        for index in indices:
            rect(cell, "licon", db.Box(gate_centres[index] - half, y, gate_centres[index] + half, y + RULES["licon.1"]))
        rect(cell, "li", db.Box(gate_centres[indices[0]] - half - RULES["li.5"], y - GATE_LI,
                                gate_centres[indices[-1]] + half + RULES["li.5"], y + RULES["licon.1"] + GATE_LI))
        x = gate_centres[indices[(len(indices) - 1) // 2]]
        mcon = rect(cell, "mcon", db.Box(x - half, y, x + half, y + RULES["licon.1"]))
        tap = db.Box(x - RISER // 2, mcon.bottom - RULES["met1.5"], x + RISER // 2, mcon.top + RULES["met1.5"])
        taps.append((net, x, tap))
    for side in ("top", "bottom"):
        xs = [gate_centres[index] for run_side, _, indices in runs if run_side == side for index in indices]
        if xs:
            y = contact_y[side]
            margin = RULES["licon.15"]
            rect(cell, "npc", db.Box(min(xs) - RULES["licon.1"] // 2 - margin, y - margin,
                                     max(xs) + RULES["licon.1"] // 2 + margin, y + RULES["licon.1"] + margin))

    # bus heights, nearest the diffusion first: gate nets, then strip nets
    bus_y = {}
    for side, nets in order.items():
        for number, net in enumerate(nets):
            if side == "top":
                bus_y[net] = contact_y["top"] + RULES["licon.1"] + RULES["met1.5"] + BUS // 2 + number * BUS_PITCH
            else:
                bus_y[net] = contact_y["bottom"] - RULES["met1.5"] - BUS // 2 - number * BUS_PITCH

    # risers: strips and taps in metal1 up or down to a via on their bus
    landings = {net: [] for net in bus_y}
    strip_bottom, strip_top = y0 - RULES["met1.5"], y0 + span + RULES["met1.5"]
    for x, column, net in zip(centres, columns, strips):
        y = bus_y[net]
        landing = db.Box(x - LANDING_WIDTH // 2, y - LANDING_HEIGHT // 2, x + LANDING_WIDTH // 2, y + LANDING_HEIGHT // 2)
        low, high = (strip_bottom, landing.top) if bus_side[net] == "top" else (landing.bottom, strip_top)
        rect(cell, "met1", db.Box(column - RULES["met1.4"], low, column + RULES["licon.1"] + RULES["met1.4"], high))
        landings[net].append(landing)
    for net, x, tap in taps:
        y = bus_y[net]
        landing = db.Box(x - LANDING_WIDTH // 2, y - LANDING_HEIGHT // 2, x + LANDING_WIDTH // 2, y + LANDING_HEIGHT // 2)
        low, high = (tap.bottom, landing.top) if bus_side[net] == "top" else (landing.bottom, tap.top)
        rect(cell, "met1", db.Box(tap.left, low, tap.right, high))
        landings[net].append(landing)

    # vias and buses
    # a gate tap and a strip of one net can land closer than met1.2 at L = 0.5 um, so they are bridged
    ports = {}
    for net, boxes in landings.items():
        boxes.sort(key=lambda box: box.left)
        for box in boxes:
            rect(cell, "met1", box)
            x, y = box.center().x, box.center().y
            half = RULES["via.1a"] // 2
            rect(cell, "via", db.Box(x - half, y - half, x + half, y + half))
        for near, far in zip(boxes, boxes[1:]):
            if 0 < far.left - near.right < RULES["met1.2"]:
                rect(cell, "met1", db.Box(near.right, near.bottom, far.left, near.top))
        reach = RULES["via.1a"] // 2 + RULES["met2.4"]
        left, right = boxes[0].center().x - reach, boxes[-1].center().x + reach
        grow = max(0, SHORTEST_BUS - (right - left))
        left, right = snap_down(left - grow // 2), snap_up(right + grow - grow // 2)
        shift = max(0, diff.left - left) - max(0, right - diff.right)
        bus = db.Box(left + shift, bus_y[net] - BUS // 2, right + shift, bus_y[net] + BUS // 2)
        ports[net] = ("met2", rect(cell, "met2", bus))

    # implants and markers, as mos() draws them
    rect(cell, "nsdm" if kind == "n" else "psdm", diff.enlarged(RULES["nsd.5a"], RULES["nsd.5a"]))
    for mark in DEVICES[first.device]["marks"]:
        rect(cell, mark, db.Box(diff.left, -RULES["poly.8"], diff.right, height + RULES["poly.8"])
             .enlarged(RULES["lvtn.4b"], RULES["lvtn.4b"]))

    # n-well ring of a pFET row, tied to the bus of its net where the row has one
    if kind == "p":
        net = first.body
        ring = well(cell, body(cell), net, WELL_MARGIN)
        if net in ports:
            tie(cell, ports[net][1], ring.port("outer")[1])
        else:
            ports[net] = ring.port("ring")
    rect(cell, "hvi", cell.bbox().enlarged(RULES["hvi.4"], RULES["hvi.4"]))

    record = {"device": first.device, "model": f"sky130_fd_pr__{first.device}", "w": height / 1000, "l": first.l,
              "fingers": count, "strips": strips, "gates": gates, "flipped": [finger.flipped for finger in row],
              "names": [finger.device.name for finger in row], "sides": sides, "buses": bus_side}
    return Drawn(cell, ports, record)
