import pathlib

import klayout.db as db

from posboost.devices import load
from posboost.primitives.fingers import JUMPER, SHORTEST_BUS, VIA2, finger_row, jumper
from posboost.primitives.mim import cap_mim_m3_1
from posboost.primitives.mos import mos
from posboost.primitives.place import body, cover, guard, place, riser_point, well
from posboost.primitives.rings import RING_WIDTH
from posboost.primitives.route import check_pitch, label, minimum_stack, pin, rect, riser, square, stack
from posboost.primitives.rows import tracked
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
BLOCK_SPACE = 1500        # divider to the comparator's VSS drop
RING_TAP = RING_WIDTH // 2

# comparator rows and gate
TAIL_ROW = ("MTD1", "MT1", "MT2", "MT3", "MTD2")
PAIR_ROW = ("MID1", "MI1A", "MI1B", "MI2A", "MI2B", "MI2C", "MI2D", "MI1C", "MI1D", "MID2")
LOAD_ROW = ("MLD1", "MOA1", "MOA2", "MLA", "MXA", "MXB", "MLB", "MLD2")
# the pull-down first puts CMP's and VREF's tracks at the block's left end, nearest the rows
LOGIC = ("MS", "MNU", "MPU", "MNA", "MNB", "MPA", "MPB", "MNO", "MPO")
LOGIC_PORTS = "VDD VSS VREF EN PUMP_ON"

ROW_GAP = 400             # between the rows' bodies
LANE = 800                # pitch of the vertical wires between the rows and the gate
LINK = 300                # metal2 from the tail's CS bus to the pair's
SIDE = 600                # the VSS drop left of the rows

# divider tracks, bottom to top
TRACKS = ["VSS", "TAP", "N3", "N2", "VPP"]


def grid(value):
    return value // GRID * GRID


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


def placed(cell, drawn, orientation, x, y):
    """Insert drawn turned by orientation, with its body's lower left corner at (x, y)."""
    box = body(drawn.cell, db.Trans(orientation, 0, 0))
    trans = db.Trans(orientation, x - box.left, y - box.bottom)
    cell.insert(db.CellInstArray(drawn.cell.cell_index(), trans))
    return trans


def lengthen(cell, bus, x):
    """Metal2 along bus out to x, so that a via2 at x lands on it."""
    reach = SHORTEST_BUS // 2
    return rect(cell, "met2", db.Box(min(bus.left, x - reach), bus.bottom, max(bus.right, x + reach), bus.top))


def via2(cell, x, y):
    """A via2 and its metal3 landing at (x, y)."""
    rect(cell, "via2", db.Box(x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2))
    return rect(cell, "met3", db.Box(x - JUMPER // 2, y - JUMPER // 2, x + JUMPER // 2, y + JUMPER // 2))


def wire(cell, layer, start, end, width=JUMPER):
    """A straight metal run between two points on one x or one y."""
    half = width // 2
    box = db.Box(min(start[0], end[0]) - half, min(start[1], end[1]) - half,
                 max(start[0], end[0]) + half, max(start[1], end[1]) + half)
    return rect(cell, layer, box)


def middle(box):
    return box.center().x // GRID * GRID, box.center().y


def comparator(layout, devices):
    """Draw the comparator as the cell pump_reg_cmp; returns it and its metal3 ends by net."""
    named = {device.name: device for device in devices}
    if sorted(TAIL_ROW + PAIR_ROW + LOAD_ROW + LOGIC) != sorted(named):
        raise ValueError("pump_reg: the comparator's rows and gate must draw each of its devices once")

    tail = finger_row(layout, "pump_reg_tail", [named[name] for name in TAIL_ROW], above=("CS",))
    pair = finger_row(layout, "pump_reg_pair", [named[name] for name in PAIR_ROW], above=("XA", "XB"), below=("CS",))
    load = finger_row(layout, "pump_reg_load", [named[name] for name in LOAD_ROW], below=("CMP",))
    logic, tracks = tracked(layout, "pump_reg_logic", LOGIC_PORTS, [named[name] for name in LOGIC], pins=False)
    cell = layout.create_cell("pump_reg_cmp")

    # tail below the pair and loads above it, left ends aligned; the loads are turned so that CMP ends right
    pair_trans = db.Trans()
    cell.insert(db.CellInstArray(pair.cell.cell_index(), pair_trans))
    pair_box = body(pair.cell)
    tail_trans = placed(cell, tail, db.Trans.R0, pair_box.left, pair_box.bottom - ROW_GAP - body(tail.cell).height())
    load_trans = placed(cell, load, db.Trans.M90, pair_box.left, pair_box.top + ROW_GAP)
    rows_right = max(pair_box.right, body(load.cell, load_trans).right)

    def bus(row, trans, net):
        return row.port(net, trans)[1]

    # CS in metal2 across the gap between the tail and the pair
    low, high = bus(tail, tail_trans, "CS"), bus(pair, pair_trans, "CS")
    x = snap_up((max(low.left, high.left) + min(low.right, high.right)) // 2)
    rect(cell, "met2", db.Box(x - LINK // 2, low.bottom, x + LINK // 2, high.top))

    # pair to loads
    jumper(cell, bus(pair, pair_trans, "XA"), bus(load, load_trans, "XA"))
    jumper(cell, bus(pair, pair_trans, "XB"), bus(load, load_trans, "XB"))

    # two lanes right of the rows, the gate beyond them with its CMP track level with the loads' CMP bus;
    # VSS ends below CMP's via2 and VDD starts above it, so the three share the first lane
    vss_x = snap_up(rows_right + LANE)
    cmp_x = vss_x
    vref_x = vss_x + LANE
    logic_box = body(logic)
    cmp_y = bus(load, load_trans, "CMP").center().y
    logic_trans = db.Trans(vref_x + LANE - logic_box.left, cmp_y - tracks["CMP"].center().y)
    cell.insert(db.CellInstArray(logic.cell_index(), logic_trans))
    tracks = {net: box.transformed(logic_trans) for net, box in tracks.items()}
    if logic_box.transformed(logic_trans).bottom < body(tail.cell, tail_trans).top + ROW_GAP:
        raise ValueError("pump_reg: the gate block overlaps the tail row")

    def track(net, x):
        """Metal3 from the gate's track of net back to x."""
        box = tracks[net]
        return rect(cell, "met3", db.Box(x - JUMPER // 2, box.bottom, box.left, box.top))

    # CMP: the loads' bus in metal2 out to the lane, then metal3 to the gate's track
    lengthen(cell, bus(load, load_trans, "CMP"), cmp_x)
    via2(cell, cmp_x, cmp_y)
    cmp_wire = track("CMP", cmp_x)

    # VREF: the pair's bus out to its lane, the tail's jumper onto it, and metal2 up to the gate
    vref = bus(pair, pair_trans, "VREF")
    tail_vref = bus(tail, tail_trans, "VREF")
    vref = lengthen(cell, vref, vref_x)
    vref = lengthen(cell, vref, middle(tail_vref)[0])
    jumper(cell, tail_vref, vref, middle(tail_vref)[0])
    vref_y = tracks["VREF"].center().y
    wire(cell, "met2", (vref_x, vref.center().y), (vref_x, vref_y), SHORTEST_BUS)
    via2(cell, vref_x, vref_y)
    track("VREF", vref_x)

    # VSS: one metal3 drop through the tail's bus, the pair's dummy gates and the gate's track
    tail_vss = lengthen(cell, bus(tail, tail_trans, "VSS"), vss_x)
    pair_vss = lengthen(cell, bus(pair, pair_trans, "VSS"), vss_x)
    for box in (tail_vss, pair_vss):
        via2(cell, vss_x, box.center().y)
    wire(cell, "met3", (vss_x, tail_vss.center().y), (vss_x, tracks["VSS"].center().y))
    track("VSS", vss_x)

    # VDD: the loads' bus out to the lane, then metal3 up to the gate's track
    vdd = lengthen(cell, bus(load, load_trans, "VDD"), vss_x)
    via2(cell, vss_x, vdd.center().y)
    wire(cell, "met3", (vss_x, vdd.center().y), (vss_x, tracks["VDD"].center().y))
    track("VDD", vss_x)

    # the tail's VSS bus out to the left, for the divider's VSS track
    left = min(body(tail.cell, tail_trans).left, body(load.cell, load_trans).left) - SIDE
    tail_vss = lengthen(cell, tail_vss, left)
    vss_end = via2(cell, left, tail_vss.center().y)

    # TAP: a via2 on the middle of the pair's gate bus
    tap = bus(pair, pair_trans, "TAP")
    tap_end = via2(cell, *middle(tap))

    ends = {"TAP": tap_end, "VSS": vss_end, "CMP": cmp_wire}
    for net in ("VREF", "VDD", "EN", "PUMP_ON"):
        ends[net] = tracks[net]
    return cell, ends


def build(layout):
    ports, devices, _, capacitors = load(pathlib.Path(__file__).parent)
    top = layout.create_cell("pump_reg")
    legs = [device for device in devices if device.well]
    stage, ends = comparator(layout, [device for device in devices if not device.well])

    # one drawn leg, so that the four legs are alike, and one drawn capacitor for each size
    if len({(device.device, device.w, device.l, device.nf) for device in legs}) != 1:
        raise ValueError("pump_reg: the divider's legs differ in size")
    first = legs[0]
    leg = mos(layout, first.device, first.w, first.l, first.nf, name="pump_reg_leg")
    units = {}
    for capacitor in capacitors:
        size = (capacitor.w, capacitor.l)
        if size not in units:
            units[size] = cap_mim_m3_1(layout, *size, name=f"pump_reg_cd{len(units) or ''}")
    leg_box = body(leg.cell)
    capacitor_pitch = max(unit.ports["T"][1].width() - unit.ports["B"][1].left for unit in units.values())
    capacitor_pitch += RULES["capm.3"] + CAPM_GAP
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
        unit = units[capacitor.w, capacitor.l]
        capm_width = unit.ports["T"][1].width()
        centre = grid(index * pitch + leg_box.width() // 2)
        trans = db.Trans(grid(centre - capm_width // 2), capm_bottom)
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

    # comparator to the right, the pair's TAP bus level with the divider's TAP track
    divider_right = top.bbox().right
    x = snap_up(divider_right + BLOCK_SPACE) - ends["VSS"].left
    y = track_y["TAP"] - ends["TAP"].center().y
    cmp_trans = db.Trans(x, y)
    top.insert(db.CellInstArray(stage.cell_index(), cmp_trans))
    ends = {net: box.transformed(cmp_trans) for net, box in ends.items()}
    reach["TAP"].append(ends["TAP"].center().x - TRACK_END + ends["TAP"].width() // 2)

    # VSS down from the divider's track to the tail's bus
    vss = ends["VSS"]
    reach["VSS"].append(vss.right - TRACK_END)
    rect(top, "met3", db.Box(vss.left, vss.bottom, vss.right, track_y["VSS"]))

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
            pin(top, "met3", ends[net], net)
    label(top, "met3", db.Point(tracks["TAP"].left + 500, track_y["TAP"]), "TAP")
    label(top, "met3", rect(top, "met3", ends["CMP"]).center(), "CMP")

    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
