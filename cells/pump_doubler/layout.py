import klayout.db as db

from posboost.primitives.mim import cap_mim_m3_1
from posboost.primitives.mos import nfet_g5v0d10v5, pfet_g5v0d10v5
from posboost.primitives.place import body, cover, guard, riser_point, row, well
from posboost.primitives.rings import RING_WIDTH
from posboost.primitives.route import check_pitch, label, pin, rect, riser, square, stack
from posboost.tech import RULES

GAP = 1200                # between devices in a row
WELL_MARGIN = 400         # device body to its n-well ring
WELL_SPACE = RULES["nwell.8"] + 500
TRACK = 500               # metal3 track width
TRACK_PITCH = 1000
CAPM_TO_TRACK = 1800      # capm.11 asks 1.34 um from capm to other metal3
RISER_PITCH = 600
CAPM_SPACE = 3380         # between the two capacitors, well past capm.11 to the other's plate

# metal3 tracks above the devices, bottom to top; WA and WB share the lowest one, and VDD and VPP
# run between the flying nodes so that they do not couple to each other
TRACKS = ["WELL", "FB", "VDD", "VPP", "FA"]


def track(net):
    return "WELL" if net in ("WA", "WB") else net


def build(layout):
    top = layout.create_cell("pump_doubler")
    output = {side: pfet_g5v0d10v5(layout, 6, 0.5, 2, name=f"mp_{side}") for side in "AB"}
    switch = {name: pfet_g5v0d10v5(layout, 1, 0.5, 1, name=f"mb_{name}") for name in ("1", "2", "3", "4")}
    charge = {side: nfet_g5v0d10v5(layout, 4, 0.5, 2, name=f"mn_{side}") for side in "12"}
    flying = cap_mim_m3_1(layout, 10, 10, name="cf")

    # terminals of each device as (drawn, trans, {port: net}), and the x of each well ring's riser
    nets = []
    ring_x = {}

    # two n-wells, each with its output pFET and bulk switch
    x = 0
    wells = {}
    for side, pair, fly, other in (("A", ("1", "2"), "FA", "FB"), ("B", ("3", "4"), "FB", "FA")):
        devices = [output[side], switch[pair[0]], switch[pair[1]]]
        placed = row(top, devices, x, 0, GAP)
        group = db.Box()
        for drawn, trans in zip(devices, placed):
            group += body(drawn.cell, trans)
        ring = well(top, group, "W" + side, WELL_MARGIN)
        wells[side] = ring
        nets += [(devices[0], placed[0], {"S": fly, "G": other, "D": "VPP"}),
                 (devices[1], placed[1], {"S": fly, "G": "VPP", "D": "W" + side}),
                 (devices[2], placed[2], {"S": "VPP", "G": fly, "D": "W" + side})]
        # the ring's riser stands between the output pFET and the first bulk switch
        ring_x[side] = (body(devices[0].cell, placed[0]).right + GAP // 2) // 5 * 5
        x = ring.port("well")[1].right + WELL_SPACE + WELL_MARGIN + RING_WIDTH + RULES["difftap.19"]

    # cross-coupled nFETs in the substrate
    devices = [charge["1"], charge["2"]]
    placed = row(top, devices, wells["B"].port("well")[1].right + 1500, 0, GAP)
    nets += [(devices[0], placed[0], {"S": "VDD", "G": "FB", "D": "FA"}),
             (devices[1], placed[1], {"S": "VDD", "G": "FA", "D": "FB"})]

    # metal3 tracks
    devices = body(top)
    for ring in wells.values():
        devices += ring.port("outer")[1]
    base = devices.top + 1000
    track_y = {name: base + index * TRACK_PITCH for index, name in enumerate(TRACKS)}

    # risers from every device terminal, and from each well ring
    risers = []
    for drawn, trans, ports in nets:
        for name, net in ports.items():
            x, y = riser_point(drawn, name, trans)
            risers.append((x, y, net))
    for side, ring in wells.items():
        risers.append((ring_x[side], ring.port("outer")[1].top - RING_WIDTH // 2, "W" + side))
    check_pitch([x for x, _, _ in risers], RISER_PITCH)

    spans = {}
    for x, y, net in risers:
        riser(top, x, y, track_y[track(net)])
        spans.setdefault(net, []).append(x)

    # tracks: each runs over its own risers; the flying nodes also reach their capacitors
    half = TRACK // 2
    capm_width = flying.ports["T"][1].width()
    c1_left = devices.left + 2000
    c2_left = c1_left + capm_width + CAPM_SPACE
    capacitor_x = {"FA": c1_left + capm_width // 2, "FB": c2_left + capm_width // 2}
    for net, xs in spans.items():
        y = track_y[track(net)]
        reach = xs + ([capacitor_x[net]] if net in capacitor_x else [])
        box = db.Box(min(reach) - 250, y - half, max(reach) + 250, y + half)
        rect(top, "met3", box)
        if net in ("VDD", "VPP"):
            pin(top, "met3", db.Box(box.left, box.bottom, box.left + 1000, box.top), net)
        else:
            label(top, "met3", db.Point(box.left + 500, y), net)

    # flying capacitors above the tracks; the second is mirrored so both bottom-plate tabs face outwards
    capm_bottom = track_y[TRACKS[-1]] + half + CAPM_TO_TRACK
    first = db.Trans(c1_left, capm_bottom)
    second = db.Trans(db.Trans.M90, c2_left + capm_width, capm_bottom)
    for trans, net, clock in ((first, "FA", "CLK"), (second, "FB", "CLKB")):
        top.insert(db.CellInstArray(flying.cell.cell_index(), trans))
        _, capm = flying.port("T", trans)
        x = capacitor_x[net]
        y = track_y[net]
        rect(top, "met4", db.Box(x - 500, y - half, x + 500, capm.bottom))
        stack(top, "met3", "met4", square(x, y, TRACK))
        metal, tab = flying.port("B", trans)
        pin(top, metal, tab, clock)

    guard(top, body(top), margin=800)
    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
