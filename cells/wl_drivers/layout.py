import pathlib

import klayout.db as db

from posboost.devices import instances, load
from posboost.primitives import Drawn
from posboost.primitives.place import body, cover, guard, place
from posboost.primitives.rings import RING_WIDTH
from posboost.primitives.route import pin, rect, square, stack
from posboost.primitives.rows import TRACK, tracked

HERE = pathlib.Path(__file__).parent
ROW_GAP = 1000            # one row's p-tap ring to the next
BUS = 800                 # metal4 bus width
BUS_PITCH = 1600
BUS_TO_ROWS = 1500        # the rightmost bus to the rows' rings
GUARD_MARGIN = 800
PIN_REACH = 1000          # pins stand outside the block's ring by this much
PIN_LENGTH = 1000
RING_STACK = 500          # metal1 to metal4 on the ring, square, over met3.6's 0.24 um2

# buses left to right; every row and the input block reach theirs on metal3 tracks run out to the left
BUSES = ["VSS", "VDD", "VPP", "A0", "A0B", "A1", "A1B", "A2", "A2B", "WLENB"]
INPUT_PORTS = "VDD VSS A0 A1 A2 WLEN A0B A1B A2B WLENB"


def build(layout):
    ports, devices, labels, _ = load(HERE)
    row_ports, row_devices, _, _ = load(HERE.parent / "wl_driver")
    rows = instances(HERE)
    if {instance.cell for instance in rows} != {"wl_driver"}:
        raise ValueError("wl_drivers: every instance must be a wl_driver row")
    top = layout.create_cell("wl_drivers")

    # the rows' pins could join the eight rows' A, B, C and WL by name, so the pins go on this cell's buses
    row, row_tracks = tracked(layout, "wl_drivers_row", row_ports, row_devices, pins=False)
    inputs, input_tracks = tracked(layout, "wl_drivers_in", INPUT_PORTS, devices, labels, pins=False)

    # the input block at the bottom, the rows above it in order
    input_trans = place(top, Drawn(inputs), 0, 0)
    placed = [(input_trans, input_tracks, {net: net for net in INPUT_PORTS.split()})]
    y = body(inputs, input_trans).top + ROW_GAP
    for instance in rows:
        trans = place(top, Drawn(row), 0, y)
        placed.append((trans, row_tracks, dict(zip(row_ports, instance.nets))))
        y = body(row, trans).top + ROW_GAP

    # buses in a column left of the rows
    column_right = -BUS_TO_ROWS
    bus_x = {net: column_right - BUS // 2 - (len(BUSES) - 1 - index) * BUS_PITCH for index, net in enumerate(BUSES)}
    reach = {net: [] for net in BUSES}
    pins = {}
    half = TRACK // 2
    for trans, tracks, nets in placed:
        for port, net in nets.items():
            box = tracks[port].transformed(trans)
            y = box.center().y
            if net in bus_x:
                x = bus_x[net]
                rect(top, "met3", db.Box(x - half, y - half, box.left + half, y + half))
                stack(top, "met3", "met4", square(x, y, TRACK))
                reach[net].append(y)
            else:
                pins[net] = box
    bottom = min(min(ys) for ys in reach.values() if ys)
    for net, x in bus_x.items():
        rect(top, "met4", db.Box(x - BUS // 2, bottom - BUS // 2, x + BUS // 2, max(reach[net]) + BUS // 2))

    # one p-tap ring round the whole block, tied to the VSS bus where the bus crosses it
    ring = guard(top, body(top), "VSS", GUARD_MARGIN)
    outer = ring.port("outer")[1]
    stack(top, "met1", "met4", square(bus_x["VSS"], outer.bottom + RING_WIDTH // 2, RING_STACK))

    # pins outside the ring: buses below it, WLEN to its left, the word lines to its right
    low = outer.bottom - PIN_REACH - PIN_LENGTH
    for net, x in bus_x.items():
        rect(top, "met4", db.Box(x - BUS // 2, low, x + BUS // 2, bottom))
        if net in ports:
            pin(top, "met4", db.Box(x - BUS // 2, low, x + BUS // 2, low + PIN_LENGTH), net)
    for net, box in pins.items():
        y = box.center().y
        if net.startswith("WL") and net != "WLEN":
            end = outer.right + PIN_REACH + PIN_LENGTH
            rect(top, "met3", db.Box(box.right - half, y - half, end, y + half))
            pin(top, "met3", db.Box(end - PIN_LENGTH, y - half, end, y + half), net)
        else:
            end = outer.left - PIN_REACH - PIN_LENGTH
            rect(top, "met3", db.Box(end, y - half, box.left + half, y + half))
            pin(top, "met3", db.Box(end, y - half, end + PIN_LENGTH, y + half), net)

    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
