"""Logic-like blocks in two rows: nFETs below, pFETs above, and a channel of metal3 tracks between.

The pFETs sit in one n-well ring for each body net, side by side in the order in which the list first names
each body, so that pFETs on VPP keep a well of their own apart from those on VDD.
"""

import klayout.db as db

from ..devices import check
from ..tech import snap_up
from .mos import mos
from ..tech import RULES
from .place import body, cover, guard, place, riser_point, well
from .rings import RING_WIDTH
from .route import check_pitch, label, pin, rect, riser

GAP = 800                 # between device bodies in a row
WELL_MARGIN = 400         # pFET body to the n-well ring
GUARD_MARGIN = 800        # everything to the p-tap ring
TRACK = 400               # metal3 track width
TRACK_PITCH = 800
TRACK_END = 250           # track beyond its outermost riser
TRACK_LENGTH = 1000       # shortest track, well over met3.6's 0.24 um2
CHANNEL_MARGIN = 1000     # row body, or n-well ring, to the nearest track
RISER_PITCH = 600
RING_TAP = RING_WIDTH // 2
# thick-oxide n-wells on different nets: ring to ring, the wells nwell.8 apart with room to spare
WELL_GAP = 2 * (WELL_MARGIN + RING_WIDTH + RULES["difftap.19"]) + RULES["nwell.8"] + 500


def fit(start, offsets, taken):
    """Leftmost x from start at which every riser x + offset keeps RISER_PITCH from every taken x."""
    x = start
    while True:
        clashes = [other + RISER_PITCH - offset for offset in offsets for other in taken
                   if abs(x + offset - other) < RISER_PITCH]
        if not clashes:
            return x
        x = snap_up(max(clashes))


def block(layout, name, ports, devices, labels=()):
    """Draw the device list as one cell named name and return it; see posboost.devices for the list's form."""
    return tracked(layout, name, ports, devices, labels)[0]


def tracked(layout, name, ports, devices, labels=(), pins=True):
    """The cell of block() and its metal3 track of each net; without pins, the cell carries no pin or label.

    A block placed more than once on different nets leaves its pins to the cell above, since two instances'
    labels of one name on different nets could be read as one net.
    """
    ports, devices, labels, _ = check(ports, devices, labels)
    wells = []
    for device in devices:
        if device.kind != "p":
            continue
        if wells and device.body != wells[-1] and device.body in wells:
            raise ValueError(f"{name}: {device.name} is on {device.body}, whose pFETs must come together in the list")
        if not wells or device.body != wells[-1]:
            wells.append(device.body)
    top = layout.create_cell(name)

    cells = {}
    for device in devices:
        key = (device.device, device.w, device.l, device.nf)
        if key not in cells:
            cells[key] = mos(layout, *key, name=f"{name}_{device.device}_w{device.w:g}_l{device.l:g}_nf{device.nf}".replace(".", "p"))

    def drawn(device):
        return cells[device.device, device.w, device.l, device.nf]

    def offsets(device):
        """Riser x and y of D, G and S from the lower left corner of the device body."""
        cell = drawn(device)
        box = body(cell.cell)
        points = {}
        for port, net in device.terminals().items():
            x, y = riser_point(cell, port)
            points[port] = (x - box.left, y - box.bottom, net)
        return points

    nfets = [device for device in devices if device.kind == "n"]

    # one track per net, VSS nearest the nFETs and VDD nearest the pFETs
    nets = []
    for device in devices:
        for net in (device.drain, device.gate, device.source, device.body):
            if net not in nets:
                nets.append(net)
    nets = ["VSS"] + [net for net in nets if net not in ("VSS", "VDD")] + (["VDD"] if "VDD" in nets else [])
    row_top = max((body(drawn(device).cell).height() for device in nfets), default=0)
    base = snap_up(row_top + CHANNEL_MARGIN)
    track_y = {net: base + index * TRACK_PITCH for index, net in enumerate(nets)}
    row_y = {"n": 0, "p": snap_up(track_y[nets[-1]] + TRACK // 2 + CHANNEL_MARGIN + RING_WIDTH + WELL_MARGIN)}

    # devices in list order, each in its own row at the leftmost x where its risers clear all others;
    # the first pFET of each well also keeps room for the ring's riser at the ring's lower left corner
    corner = -(WELL_MARGIN + RING_TAP)
    risers = []          # (x, y, net)
    taken = []
    start = {"n": 0, "p": -corner}
    groups = {}
    for device in devices:
        kind, y = device.kind, row_y[device.kind]
        points = list(offsets(device).values())
        first = kind == "p" and device.body not in groups
        if first and groups:
            start["p"] = max(group.right for group in groups.values()) + WELL_GAP - corner
        extra = [corner] if first else []
        x = fit(start[kind], [dx for dx, _, _ in points] + extra, taken)
        trans = place(top, drawn(device), x, y)
        for dx, dy, net in points:
            risers.append((x + dx, y + dy, net))
        taken += [x + dx for dx, _, _ in points] + [x + dx for dx in extra]
        box = body(drawn(device).cell, trans)
        if kind == "p":
            groups[device.body] = groups.get(device.body, db.Box()) + box
        start[kind] = box.right + GAP

    # an n-well ring round each well's pFETs
    for net, group in groups.items():
        ring = well(top, group, net, WELL_MARGIN)
        outer = ring.port("outer")[1]
        risers.append((outer.left + RING_TAP, outer.bottom + RING_TAP, net))

    check_pitch([x for x, _, _ in risers], RISER_PITCH, f"{name}: ")

    # risers and tracks
    spans = {}
    for x, y, net in risers:
        riser(top, x, y, track_y[net])
        spans.setdefault(net, []).append(x)
    half = TRACK // 2
    tracks = {}
    for net in nets:
        if net not in spans:
            continue
        y = track_y[net]
        left = min(spans[net]) - TRACK_END
        right = max(max(spans[net]) + TRACK_END, left + TRACK_LENGTH)
        tracks[net] = rect(top, "met3", db.Box(left, y - half, right, y + half))

    # p-tap ring round everything, its left side risen to the VSS track
    ring = guard(top, body(top), "VSS", GUARD_MARGIN)
    outer = ring.port("outer")[1]
    x = outer.left + RING_TAP
    y = track_y["VSS"]
    riser(top, x, y - TRACK_PITCH, y)
    right = tracks["VSS"].right if "VSS" in tracks else x - TRACK_END + TRACK_LENGTH
    tracks["VSS"] = rect(top, "met3", db.Box(x - TRACK_END, y - half, right, y + half))

    # pins and labels on the tracks
    if pins:
        for net in ports:
            pin(top, "met3", tracks[net], net)
        for net in labels:
            label(top, "met3", tracks[net].center(), net)

    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top, tracks
