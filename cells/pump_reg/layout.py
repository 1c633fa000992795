import pathlib

import klayout.db as db

from posboost.devices import load
from posboost.primitives.mim import cap_mim_m3_1
from posboost.primitives.mos import mos
from posboost.primitives.place import body, cover, guard, place, riser_point, well
from posboost.primitives.rings import RING_WIDTH
from posboost.primitives.route import check_pitch, label, layer, minimum_stack, pin, rect, riser, square, stack
from posboost.primitives.rows import block
from posboost.tech import GRID, RULES, snap_up

WELL_MARGIN = 400         # leg body to its n-well ring
WELL_SPACE = RULES["nwell.8"] + 500
TRACK = 500               # metal3 track width
TRACK_PITCH = 1000
TRACK_END = 250           # track beyond its outermost connection
CHANNEL_MARGIN = 1000     # n-well ring to the lowest track
CAPM_TO_TRACK = 1800      # capm.11 asks 1.34 um from capm to other metal3
CAPM_GAP = 1500           # one bottom plate to the next capacitor's tab
STRAP = 1000              # metal4 from a top plate down to its track
RISER_PITCH = 600
RISER = 300               # metal2 width of risers and plate drops
GUARD_MARGIN = 800
BLOCK_SPACE = 1500        # the TAP jog to the comparator's ring
RING_TAP = RING_WIDTH // 2
CMP_PORTS = "VDD VSS TAP VREF EN PUMP_ON"

# divider tracks, bottom to top; VSS lies below TAP as in the comparator, so the two joins never cross
TRACKS = ["VSS", "TAP", "N3", "N2", "VPP"]


def grid(value):
    return value // GRID * GRID


def pins(cell):
    """The metal3 pins of cell by net."""
    texts = [shape.text for shape in cell.shapes(layer(cell, "met3.label")).each() if shape.is_text()]
    found = {}
    for shape in cell.shapes(layer(cell, "met3.pin")).each():
        box = shape.box
        for text in texts:
            if box.contains(db.Point(text.x, text.y)):
                found[text.string] = box
    return found


def drop(top, x, y_from, y_to):
    """Metal2 from a via2 at y_from to a via2 at y_to, both landing on metal3."""
    side = minimum_stack("met2", "met3")
    for y in (y_from, y_to):
        box = square(x, y, side)
        rect(top, "met2", box)
        stack(top, "met2", "met3", box)
    half = RISER // 2
    low, high = sorted((y_from, y_to))
    rect(top, "met2", db.Box(x - half, grid(low), x + half, snap_up(high)))


def build(layout):
    ports, devices, labels, capacitors = load(pathlib.Path(__file__).parent)
    top = layout.create_cell("pump_reg")
    legs = [device for device in devices if device.well]
    logic = [device for device in devices if not device.well]

    # comparator and logic in rows of their own
    comparator = block(layout, "pump_reg_cmp", CMP_PORTS, logic, [name for name in labels if name != "TAP"])

    # one drawn leg and one drawn capacitor, so that the four legs are alike
    if len({(device.device, device.w, device.l, device.nf) for device in legs}) != 1:
        raise ValueError("pump_reg: the divider's legs differ in size")
    if len({(capacitor.w, capacitor.l) for capacitor in capacitors}) != 1:
        raise ValueError("pump_reg: the divider's capacitors differ in size")
    first = legs[0]
    leg = mos(layout, first.device, first.w, first.l, first.nf, name="pump_reg_leg")
    unit = cap_mim_m3_1(layout, capacitors[0].w, capacitors[0].l, name="pump_reg_cd")
    leg_box = body(leg.cell)
    capm_width = unit.ports["T"][1].width()
    _, tab = unit.ports["B"]
    capacitor_pitch = capm_width - tab.left + RULES["capm.3"] + CAPM_GAP
    leg_pitch = leg_box.width() + 2 * (WELL_MARGIN + RING_WIDTH + RULES["difftap.19"]) + WELL_SPACE
    pitch = snap_up(max(capacitor_pitch, leg_pitch))

    # legs, each in its own n-well ring on its source
    risers = []          # (x, y, net)
    rings = []
    for index, device in enumerate(legs):
        trans = place(top, leg, index * pitch, 0)
        for port, net in device.terminals().items():
            x, y = riser_point(leg, port, trans)
            risers.append((x, y, net))
        box = body(leg.cell, trans)
        ring = well(top, box, device.body, WELL_MARGIN)
        rings.append(ring)
        outer = ring.port("outer")[1]
        risers.append((grid(box.center().x), outer.top - RING_TAP, device.body))

    base = rings[0].port("outer")[1].top + CHANNEL_MARGIN
    track_y = {net: base + index * TRACK_PITCH for index, net in enumerate(TRACKS)}
    half = TRACK // 2

    # capacitors above the tracks, each centred over its leg
    capm_bottom = track_y[TRACKS[-1]] + half + CAPM_TO_TRACK
    drops = []           # (x, y, net): bottom plates down to their tracks
    straps = []          # (x, net): top plates down to their tracks
    for index, capacitor in enumerate(capacitors):
        centre = grid(index * pitch + leg_box.width() // 2)
        trans = db.Trans(centre - capm_width // 2, capm_bottom)
        top.insert(db.CellInstArray(unit.cell.cell_index(), trans))
        _, capm = unit.port("T", trans)
        _, plate_tab = unit.port("B", trans)
        x = grid(capm.center().x)
        rect(top, "met4", db.Box(x - STRAP // 2, track_y[capacitor.top] - half, x + STRAP // 2, capm.bottom))
        stack(top, "met3", "met4", db.Box(x - STRAP // 2, track_y[capacitor.top] - half, x + STRAP // 2, track_y[capacitor.top] + half))
        straps.append((x, capacitor.top))
        drops.append((grid(plate_tab.center().x), plate_tab.bottom + minimum_stack("met2", "met3"), capacitor.bottom))

    check_pitch([x for x, _, _ in risers + drops], RISER_PITCH, "pump_reg: ")
    for x, y, net in risers:
        riser(top, x, y, track_y[net])
    for x, y, net in drops:
        drop(top, x, track_y[net], y)

    reach = {net: [] for net in TRACKS}
    for x, _, net in risers + drops:
        reach[net] += [x]
    for x, net in straps:
        reach[net] += [x - STRAP // 2, x + STRAP // 2]

    # comparator to the right, its VSS track level with the divider's
    divider_right = top.bbox().right
    jog = snap_up(divider_right + 1000)
    reach["TAP"].append(jog)
    cmp_pins = pins(comparator)
    cmp_left = body(comparator).left
    x = snap_up(jog + TRACK // 2 + BLOCK_SPACE) - cmp_left
    y = track_y["VSS"] - cmp_pins["VSS"].center().y
    cmp_trans = db.Trans(x, y)
    top.insert(db.CellInstArray(comparator.cell_index(), cmp_trans))
    cmp_pins = {net: box.transformed(cmp_trans) for net, box in cmp_pins.items()}
    reach["VSS"].append(cmp_pins["VSS"].left + TRACK_END)

    # TAP up to the comparator's TAP track on metal4
    tap = cmp_pins["TAP"]
    low, high = sorted((track_y["TAP"], tap.center().y))
    stack(top, "met3", "met4", square(jog, track_y["TAP"], TRACK))
    rect(top, "met4", db.Box(jog - half, low - half, jog + half, high + half))
    target = grid(tap.center().x)
    rect(top, "met4", db.Box(jog - half, tap.center().y - half, target + half, tap.center().y + half))
    stack(top, "met3", "met4", square(target, tap.center().y, tap.height()))

    tracks = {}
    for net, xs in reach.items():
        y = track_y[net]
        tracks[net] = rect(top, "met3", db.Box(min(xs) - TRACK_END, y - half, max(xs) + TRACK_END, y + half))

    # p-tap ring round everything, its left side risen to the VSS track
    ring = guard(top, body(top), "VSS", GUARD_MARGIN)
    x = ring.port("outer")[1].left + RING_TAP
    y = track_y["VSS"]
    riser(top, x, y - TRACK_PITCH, y)
    tracks["VSS"] = rect(top, "met3", db.Box(x - TRACK_END, y - half, tracks["VSS"].right, y + half))

    # pins: VPP and VSS on the divider, the rest on the comparator's tracks
    for net in ("VPP", "VSS"):
        box = tracks[net]
        pin(top, "met3", db.Box(box.left, box.bottom, box.left + 1000, box.top), net)
    for net in ports:
        if net not in ("VPP", "VSS"):
            pin(top, "met3", cmp_pins[net], net)
    label(top, "met3", db.Point(tracks["TAP"].left + 500, track_y["TAP"]), "TAP")

    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
