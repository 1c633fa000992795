"""vpp_pump: the sub-cells in one p-tap ring, joined by metal3 trunks in channels and metal4 drops.

Floorplan, bottom to top on the left: channel 0 (VSS, VDD and VPP to the word-line drivers and the pins),
pump_reg, channel 1, pump_osc, channel 2, pump_join, channel 3, the two doublers and pump_clk in a row,
channel 4, pump_decap. wl_drivers stands on the right, its word lines out to the right edge. VSS and VPP
rise in metal4 spines left of the column and VDD in one between the column and wl_drivers. Every pin but
the word lines leaves through the ring's lower side on metal4.

A drop is a metal4 line from a via3 on a sub-cell's metal3 track to a via3 on its net's trunk. Each drop
takes the free x nearest to the one asked for inside its track, clear of the sub-cells' metal4 and
capacitors and of every other net's metal4 drawn here. A drop may pass over a sub-cell that has no metal4:
pump_join's PUMP_ON goes down over pump_osc, and pump_clk's P1 and P1B over pump_join.
"""

import pathlib

import klayout.db as db

from posboost.build import load
from posboost.primitives.place import cover, snap_out
from posboost.primitives.rings import RING_WIDTH, ptap_ring
from posboost.primitives.route import label, pin, rect, square, stack
from posboost.tech import GRID, LAYERS

ROOT = pathlib.Path(__file__).resolve().parents[2]

CELLS = ["pump_reg", "pump_osc", "pump_join", "pump_doubler", "pump_clk", "pump_decap", "wl_drivers"]

TRUNK = 500               # metal3 trunk width, signals
POWER = 800               # metal3 trunk width and metal4 drop width, supplies
TRUNK_PITCH = 1300
CHANNEL_MARGIN = 1200     # a sub-cell's box to the nearest trunk's edge
DROP = 400                # metal4 drop width, signals
SPACE4 = 400              # metal4 to metal4 of another net, over met4.2's 0.3 um
KEEP_OUT = 700            # from a sub-cell's metal4 or capacitor
SPINE = 2000              # metal4 spines of VSS and VPP
VDD_SPINE = 1600
SPINE_GAP = 1500          # between spines, and a spine to the column
GAP_COLUMN = 1500         # between the drops in the gaps beside the doublers
RING_MARGIN = 1500        # everything drawn to the block's p-tap ring
PIN_LENGTH = 1000
PIN_REACH = 1000          # pins stand outside the ring by this much
WL_GAP = 5000             # VDD spine to wl_drivers
STRAP = 1000              # metal1 straps from the sub-cells' rings to the VSS spine

# trunks of each channel, bottom to top
CHANNELS = {
    0: ["VPP", "VDD", "VSS"],
    1: ["VSS", "VDD", "EN", "PUMP_ON"],
    2: ["VSS", "VDD", "P1", "P1B", "P2"],
    3: ["VSS", "VDD", "Q2", "Q2B"],
    4: ["CLK1", "CLKB1", "CLK2", "CLKB2", "VDD", "VPP"],
}
SUPPLIES = ("VDD", "VSS", "VPP")

# inner nets labelled in the top cell, so that a bench can probe them after extraction and under a layout
# fault: the doublers' flying nodes and wells, the regulator's tap and comparator output, and the second
# doubler's enable and the clear of pump_join
PROBES = {"X1": ("FA", "FB", "WA", "WB"), "X2": ("FA", "FB", "WA", "WB"), "XREG": ("TAP", "CMP"),
          "XJOIN": ("BOTH", "CLR")}

LABEL_METALS = ("met1", "met3", "met4")


def grid(value):
    return value // GRID * GRID


def terminals(cell):
    """net -> [(metal, box)]: the widest box of the merged metal under each of the cell's own labels."""
    layout = cell.layout()
    found = {}
    for metal in LABEL_METALS:
        index = layout.find_layer(*LAYERS[metal + ".label"])
        if index is None:
            continue
        shapes = db.Region(cell.begin_shapes_rec(layout.find_layer(*LAYERS[metal]))).merged()
        for text in cell.shapes(index).each():
            if not text.is_text():
                continue
            point = text.text_pos
            probe = db.Region(db.Box(point, point).enlarged(1, 1))
            for polygon in shapes.each():
                if not db.Region(polygon).interacting(probe).is_empty():
                    pieces = [piece.bbox() for piece in polygon.decompose_trapezoids()]
                    holding = [box for box in pieces if box.enlarged(1, 1).contains(point)] or pieces
                    found.setdefault(text.text_string, []).append((metal, max(holding, key=lambda box: box.width())))
                    break
    return found


class Placed:
    """A sub-cell placed in the top cell, with its labelled terminals in top-cell coordinates."""

    def __init__(self, top, cell, x, y, name):
        box = cell.bbox()
        self.trans = db.Trans(x - box.left, y - box.bottom)
        top.insert(db.CellInstArray(cell.cell_index(), self.trans))
        self.cell = cell
        self.name = name
        self.box = box.transformed(self.trans)
        self.terminals = {net: [(metal, shape.transformed(self.trans)) for metal, shape in shapes]
                          for net, shapes in terminals(cell).items()}

    def terminal(self, net, metal="met3"):
        shapes = [shape for found, shape in self.terminals.get(net, []) if found == metal]
        if not shapes:
            raise ValueError(f"vpp_pump: {self.name} has no {net} on {metal}")
        return max(shapes, key=lambda box: box.width())

    def blocked(self):
        """The sub-cell's metal4 and capacitors, in top-cell coordinates."""
        layout = self.cell.layout()
        region = db.Region()
        for name in ("met4", "capm"):
            index = layout.find_layer(*LAYERS[name])
            if index is not None:
                region += db.Region(self.cell.begin_shapes_rec(index)).transformed(self.trans)
        return region.merged()


class Router:
    """Metal4 drawn in the top cell, by net, and the sub-cells' metal4 that nothing may cross."""

    def __init__(self, top):
        self.top = top
        self.blocked = db.Region()
        self.metal4 = {}
        self.trunk_y = {}
        self.reach = {}

    def free(self, box, net):
        if not (self.blocked & db.Region(box.enlarged(KEEP_OUT, KEEP_OUT))).is_empty():
            return False
        for other, shapes in self.metal4.items():
            if other != net and not (shapes & db.Region(box.enlarged(SPACE4, SPACE4))).is_empty():
                return False
        return True

    def draw4(self, box, net):
        rect(self.top, "met4", box)
        self.metal4.setdefault(net, db.Region())
        self.metal4[net] += db.Region(box)

    def via(self, x, y, side, net):
        box = square(x, y, side)
        rect(self.top, "met3", box)
        stack(self.top, "met3", "met4", box)
        self.metal4.setdefault(net, db.Region())
        self.metal4[net] += db.Region(box)
        return box

    def drop(self, net, track, x_wanted, y_to=None, where=""):
        """Metal4 from a via3 on track (a metal3 box) at the free x nearest x_wanted to net's trunk.

        y_to, when given, ends the drop there instead, with no via (a pin below the ring).
        """
        width = POWER if net in SUPPLIES else DROP
        side = max(380, min(track.height(), width))
        y = grid(track.center().y)
        end = self.trunk_y[net] if y_to is None else y_to
        low, high = sorted((y, end))
        left, right = track.left + side // 2 + 50, track.right - side // 2 - 50
        if left > right:
            raise ValueError(f"vpp_pump: the {net} track {track} ({where}) is too short for a via3")
        # a drop of the same net already in reach is taken first, so that two never stand a notch apart
        shared = [x for x in self.reach.get(net, []) if left <= x <= right]
        for x in shared + sorted(range(grid(left), right + 1, 50), key=lambda x: abs(x - x_wanted)):
            line = db.Box(x - width // 2, low - (width // 2 if y_to is None else 0), x + width // 2, high + width // 2)
            if self.free(line, net):
                self.draw4(line, net)
                self.via(x, y, side, net)
                if y_to is None:
                    self.via(x, end, self.trunk_width(net), net)
                    self.reach.setdefault(net, []).append(x)
                return x
        raise ValueError(f"vpp_pump: no free x for the {net} drop from {track} ({where})")

    def trunk_width(self, net):
        return POWER if net in SUPPLIES else TRUNK

    def channel(self, number, bottom):
        """Set the trunk heights of one channel whose lower edge is bottom; returns the channel's top."""
        self.trunk_y = {}
        y = bottom + CHANNEL_MARGIN
        for net in CHANNELS[number]:
            width = self.trunk_width(net)
            self.trunk_y[net] = grid(y + width // 2)
            y += width + TRUNK_PITCH - TRUNK
        return y - (TRUNK_PITCH - TRUNK) + CHANNEL_MARGIN

    def trunks(self, number, spines):
        """Draw the channel's trunks over their drops, each joined to its net's spine if it has one."""
        for net in CHANNELS[number]:
            y = self.trunk_y[net]
            xs = list(self.reach.pop(net, []))
            half = self.trunk_width(net) // 2
            if net in spines:
                x, width = spines[net]
                xs.append(x)
                landing = rect(self.top, "met3", db.Box(x - width // 2, y - half, x + width // 2, y + half))
                stack(self.top, "met3", "met4", landing)
            if len(xs) < 2:
                raise ValueError(f"vpp_pump: the {net} trunk of channel {number} reaches {len(xs)} point")
            box = db.Box(min(xs) - half, y - half, max(xs) + half, y + half)
            rect(self.top, "met3", box)
            if net not in SUPPLIES:
                label(self.top, "met3", db.Point(grid(box.center().x), y), net)


def vss_strap(top, placed, x_vss):
    """A metal1 strap from the left side of a sub-cell's p-tap ring to a stack on the VSS spine."""
    ring = placed.terminal("VSS", "met1")
    y = grid(ring.top + 3 * STRAP)
    rect(top, "met1", db.Box(x_vss - SPINE // 2, y - STRAP // 2, placed.box.left + 400, y + STRAP // 2))
    stack(top, "met1", "met4", db.Box(x_vss - SPINE // 2 + 100, y - STRAP // 2, x_vss + SPINE // 2 - 100, y + STRAP // 2))


def exit_drop(router, placed, port, net, side, x):
    """A metal3 stub from a doubler's track out to a column at x, and a drop from there to the trunk."""
    track = placed.terminal(port)
    y = grid(track.center().y)
    half = router.trunk_width(net) // 2
    if side < 0:
        stub = db.Box(x - half, y - half, track.left + half, y + half)
    else:
        stub = db.Box(track.right - half, y - half, x + half, y + half)
    rect(router.top, "met3", stub)
    return router.drop(net, db.Box(x - half - 100, y - half, x + half + 100, y + half), x, where=f"{placed.name} {port}")


def build(layout):
    cells = {name: load(ROOT / "cells" / name / "layout.py").build(layout) for name in CELLS}
    top = layout.create_cell("vpp_pump")
    router = Router(top)

    # spines left of the column: VSS outermost, then VPP
    x_vss = 0
    x_vpp = x_vss + SPINE + SPINE_GAP
    column = x_vpp + SPINE + 2 * GAP_COLUMN

    # the column, bottom to top, with the channels' heights between
    tops = {0: router.channel(0, 0)}
    reg = Placed(top, cells["pump_reg"], column, tops[0], "XREG")
    tops[1] = router.channel(1, reg.box.top)
    osc = Placed(top, cells["pump_osc"], column, tops[1], "XOSC")
    tops[2] = router.channel(2, osc.box.top)
    join = Placed(top, cells["pump_join"], column, tops[2], "XJOIN")
    tops[3] = router.channel(3, join.box.top)
    # the doublers and pump_clk in a row; X1's clock leaves left to a column beside the VPP spine, and the
    # gap between the doublers holds X1's CLKB and VDD and X2's VPP and CLK, each in a column of its own
    doubler = cells["pump_doubler"]
    gap = 5 * GAP_COLUMN
    x1 = Placed(top, doubler, column + GAP_COLUMN, tops[3], "X1")
    x2 = Placed(top, doubler, x1.box.right + gap, tops[3], "X2")
    clk = Placed(top, cells["pump_clk"], x2.box.right + gap, tops[3], "XCLK")
    tops[4] = router.channel(4, max(x1.box.top, clk.box.top))
    decap = Placed(top, cells["pump_decap"], column, tops[4], "XDEC")

    column_right = max(box.right for box in (reg.box, osc.box, join.box, clk.box, decap.box))
    x_vdd = column_right + SPINE_GAP + VDD_SPINE // 2
    wl = Placed(top, cells["wl_drivers"], x_vdd + VDD_SPINE // 2 + WL_GAP, reg.box.bottom, "XWL")
    for placed in (reg, osc, join, x1, x2, clk, decap, wl):
        router.blocked += placed.blocked()

    # the spines' lines are kept for them from the start; they are drawn once the ring is known
    top_y = max(decap.box.top, wl.box.top)
    spines = {"VSS": (x_vss, SPINE), "VPP": (x_vpp, SPINE), "VDD": (x_vdd, VDD_SPINE)}
    for net, (x, width) in spines.items():
        router.metal4.setdefault(net, db.Region())
        router.metal4[net] += db.Region(db.Box(x - width // 2, -10 * RING_MARGIN, x + width // 2, top_y))

    # channel 1: the regulator below, the oscillator above
    router.channel(1, reg.box.top)
    router.drop("VDD", reg.terminal("VDD"), reg.terminal("VDD").right - 1500, where="XREG")
    router.drop("PUMP_ON", reg.terminal("PUMP_ON"), reg.terminal("PUMP_ON").center().x, where="XREG")
    router.drop("EN", reg.terminal("EN"), reg.terminal("EN").center().x, where="XREG")
    router.drop("EN", osc.terminal("EN"), osc.terminal("EN").left, where="XOSC")
    router.drop("PUMP_ON", osc.terminal("PUMP_ON"), osc.terminal("PUMP_ON").right, where="XOSC")
    router.drop("PUMP_ON", join.terminal("PUMP_ON"), join.terminal("PUMP_ON").center().x, where="XJOIN")
    router.drop("VSS", osc.terminal("VSS"), osc.terminal("VSS").center().x, where="XOSC")
    router.trunks(1, spines)

    # channel 2: the oscillator's phases up to pump_join and, over it, to the first doubler's plate drivers
    router.channel(2, osc.box.top)
    for net in ("P1", "P2"):
        router.drop(net, osc.terminal(net), osc.terminal(net).center().x, where="XOSC")
        router.drop(net, join.terminal(net), join.terminal(net).center().x, where="XJOIN")
    for net in ("P1", "P1B"):
        router.drop(net, clk.terminal(net), clk.terminal(net).center().x, where="XCLK")
    router.drop("P1B", osc.terminal("P1B"), osc.terminal("P1B").center().x, where="XOSC")
    router.drop("VDD", osc.terminal("VDD"), osc.terminal("VDD").center().x, where="XOSC")
    router.drop("VSS", join.terminal("VSS"), join.terminal("VSS").center().x, where="XJOIN")
    router.trunks(2, spines)

    # channel 3: the second doubler's phases from pump_join up to the plate drivers
    router.channel(3, join.box.top)
    for net, port in (("Q2", "P2"), ("Q2B", "P2B")):
        router.drop(net, join.terminal(net), join.terminal(net).center().x, where="XJOIN")
        router.drop(net, clk.terminal(port), clk.terminal(port).center().x, where="XCLK")
    router.drop("VDD", join.terminal("VDD"), join.terminal("VDD").center().x, where="XJOIN")
    router.drop("VSS", clk.terminal("VSS"), clk.terminal("VSS").center().x, where="XCLK")
    router.trunks(3, spines)

    # channel 4: the plate clocks up from pump_clk and the doublers, VDD, and VPP from X2 and the capacitor
    router.channel(4, max(x1.box.top, clk.box.top))
    for net in ("CLK1", "CLKB1", "CLK2", "CLKB2"):
        router.drop(net, clk.terminal(net), clk.terminal(net).center().x, where="XCLK")
    router.drop("VDD", clk.terminal("VDD"), clk.terminal("VDD").right - 2000, where="XCLK")
    exit_drop(router, x1, "CLK", "CLK1", -1, x1.box.left - GAP_COLUMN // 2)
    exit_drop(router, x1, "CLKB", "CLKB1", 1, x1.box.right + GAP_COLUMN)
    exit_drop(router, x1, "VDD", "VDD", 1, x1.box.right + 2 * GAP_COLUMN)
    exit_drop(router, x2, "VPP", "VPP", -1, x2.box.left - 2 * GAP_COLUMN)
    exit_drop(router, x2, "CLK", "CLK2", -1, x2.box.left - GAP_COLUMN)
    exit_drop(router, x2, "CLKB", "CLKB2", 1, x2.box.right + GAP_COLUMN)
    exit_drop(router, x2, "VDD", "VDD", 1, x2.box.right + 2 * GAP_COLUMN)
    # the top plate's metal4 bar down the capacitor's right edge, straight down to the trunk
    plate = decap.terminal("VPP", "met4")
    x = grid(plate.center().x)
    router.draw4(db.Box(x - POWER // 2, router.trunk_y["VPP"] - POWER // 2, x + POWER // 2, plate.bottom + POWER), "VPP")
    router.via(x, router.trunk_y["VPP"], POWER, "VPP")
    router.reach.setdefault("VPP", []).append(x)
    router.trunks(4, spines)

    # X1's VPP straight out to the VPP spine, and VPP into the regulator's upper divider capacitor, whose
    # metal4 is on VPP
    track = x1.terminal("VPP")
    y = grid(track.center().y)
    rect(top, "met3", db.Box(x_vpp - SPINE // 2, y - TRUNK // 2, track.left + TRUNK, y + TRUNK // 2))
    stack(top, "met3", "met4", db.Box(x_vpp - SPINE // 2, y - TRUNK // 2, x_vpp + SPINE // 2, y + TRUNK // 2))
    upper = min((polygon.bbox() for polygon in reg.blocked().each()), key=lambda box: box.left)
    y = grid(upper.center().y)
    router.draw4(db.Box(x_vpp, y - POWER // 2, upper.left + 500, y + POWER // 2), "VPP")

    # VSS: the rings of the sub-cells on the left strapped to the VSS spine on metal1; X2's and pump_clk's
    # through X1's
    for placed in (reg, osc, join, x1, decap):
        vss_strap(top, placed, x_vss)
    for left, right in ((x1, x2), (x2, clk)):
        ring = left.terminal("VSS", "met1")
        y = grid(ring.top + 3 * STRAP)
        rect(top, "met1", db.Box(left.box.right - 400, y - STRAP // 2, right.box.left + 400, y + STRAP // 2))

    # channel 0: the regulator's VSS, and wl_drivers' supplies from its stubs
    router.channel(0, 0)
    router.drop("VSS", reg.terminal("VSS"), reg.terminal("VSS").right - 1000, where="XREG")
    for net in ("VSS", "VDD", "VPP"):
        stub = wl.terminal(net, "met4")
        x = grid(stub.center().x)
        router.draw4(db.Box(stub.left, router.trunk_y[net] - POWER // 2, stub.right, stub.bottom + 10), net)
        router.via(x, router.trunk_y[net], POWER, net)
        router.reach.setdefault(net, []).append(x)
    router.trunks(0, spines)

    # the block's p-tap ring, drawn in this cell, and the spines down to it
    inner = snap_out(top.bbox().enlarged(RING_MARGIN, RING_MARGIN))
    ring = ptap_ring(layout, inner, "vpp_pump_ring")
    for index in layout.layer_indexes():
        top.shapes(index).insert(ring.cell.shapes(index))
    layout.delete_cell(ring.cell.cell_index())
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    metal, side = ring.port("ring")
    pin(top, metal, side, "VSS")
    for net, (x, width) in spines.items():
        bottom = outer.bottom if net == "VSS" else inner.bottom + RING_MARGIN // 2
        rect(top, "met4", db.Box(x - width // 2, bottom, x + width // 2, top_y))
    landing = rect(top, "met1", db.Box(x_vss - SPINE // 2, outer.bottom, x_vss + SPINE // 2, outer.bottom + 2 * RING_WIDTH))
    stack(top, "met1", "met4", landing)

    # pins through the ring's lower side, and the word lines out to the right
    low = outer.bottom - PIN_REACH - PIN_LENGTH
    for net in ("VDD", "VPP"):
        x, width = spines[net]
        rect(top, "met4", db.Box(x - width // 2, low, x + width // 2, inner.bottom + RING_MARGIN // 2))
        pin(top, "met4", db.Box(x - width // 2, low, x + width // 2, low + PIN_LENGTH), net)
    for net in ("VREF", "EN"):
        x = router.drop(net, reg.terminal(net), reg.terminal(net).center().x, y_to=low, where="XREG pin")
        pin(top, "met4", db.Box(x - DROP // 2, low, x + DROP // 2, low + PIN_LENGTH), net)
    for net in ("A0", "A1", "A2"):
        stub = wl.terminal(net, "met4")
        rect(top, "met4", db.Box(stub.left, low, stub.right, stub.bottom + 10))
        pin(top, "met4", db.Box(stub.left, low, stub.right, low + PIN_LENGTH), net)
    track = wl.terminal("WLEN")
    x = router.drop("WLEN", track, track.left, y_to=low, where="XWL WLEN")
    pin(top, "met4", db.Box(x - DROP // 2, low, x + DROP // 2, low + PIN_LENGTH), "WLEN")
    for row in range(8):
        track = wl.terminal(f"WL{row}")
        end = outer.right + PIN_REACH + PIN_LENGTH
        rect(top, "met3", db.Box(track.left, track.bottom, end, track.top))
        pin(top, "met3", db.Box(end - PIN_LENGTH, track.bottom, end, track.top), f"WL{row}")

    # probes: the doublers' flying nodes and wells, the regulator's tap and comparator and pump_join's enable
    # and clear, named here
    for placed, nets in ((x1, PROBES["X1"]), (x2, PROBES["X2"]), (reg, PROBES["XREG"]), (join, PROBES["XJOIN"])):
        for net in nets:
            track = placed.terminal(net)
            x, y = grid(track.center().x), grid(track.center().y)
            rect(top, "met3", db.Box(x - 200, track.bottom, x + 200, track.top))
            label(top, "met3", db.Point(x, y), f"{placed.name}_{net}")

    cover(top, "hvi", top.bbox().enlarged(180, 180))
    return top
