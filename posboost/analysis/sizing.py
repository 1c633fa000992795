"""Sizing of the storage capacitor, the word-line chain and the pump, with the kit's figures."""

import math
from dataclasses import dataclass

from ..primitives import bins
from ..tech import RULES
from . import decoder, kit, memory, pump
from .values import positive

READ_SIGNAL = 0.16          # read_signal and read_signal_corners
RETENTION = 0.1             # retention, s, at 85 C
VPP_LOW, VPP_HIGH = 4.8, 5.4
VPP_REGULATED = 5.1
HIGH_SUPPLY = 3.6
CAPM_MIN = RULES["capm.1"] / 1000
CAPM_SPACE = RULES["capm.2a"] / 1000
SIDE_STEP = 0.01
ROWS, PAIRS = 8, 8
CELLS_PER_LINE = ROWS // 2

# how much of the channel a falling word line pushes into the cell depends on the edge; each read takes the
# limit that hurts it, all of it under a '1' and none under a '0'
ONE_FALL_SHARE, ZERO_FALL_SHARE = 1.0, 0.0

# periphery on each bit line until dram_sa, dram_pre, dram_wd and dram_rd are drawn: W in um
SENSE_N, SENSE_P = 1.0, 1.0
EQUALISER, TIE, WRITE, READ = 1.0, 1.0, 1.0, 1.0
PERIPHERY_WIRE = 10.0       # um of bit line outside the array

# the bit line runs in metal1 under a metal2 shield, between neighbours at the minimum pitch
METAL1_WIDTH = RULES["met1.1"] / 1000
# the word line is the cells' gate poly, a gate length wide
WORD_LINE_WIDTH = 0.5

BIT_LINE_HIGH = 25e-15      # the upper end of the plan's range

# every periphery and decoder device has the thick-oxide minimum length
CHAIN_L = 0.5


@dataclass(frozen=True)
class CornerFigures:
    """Everything the cell sizing needs at one corner."""
    corner: kit.Corner
    device: object           # devices.PassDevice
    chain: object            # devices.ChainDevices
    leakage: float           # A out of a stored '1' at 85 C


def pitch(side):
    """Cell pitch along both the word line and the bit line: the storage MIM and its spacing."""
    return positive("side", side) + CAPM_SPACE


def bit_line(figures, side):
    """Parts of one bit line's capacitance at one corner, in F."""
    device, chain = figures.device, figures.chain
    wires = kit.wire_figures()
    per_um = (METAL1_WIDTH * kit.wire_figure(wires, "defaultoverlap", "allm2 metal2 allm1 metal1")
              + 2 * kit.wire_figure(wires, "defaultsideoverlap", "allm1 metal1 allm2 metal2")
              + METAL1_WIDTH * kit.wire_figure(wires, "defaultareacap", "allm1 metal1")
              + 2 * kit.wire_figure(wires, "defaultsidewall", "allm1 metal1"))
    length = ROWS * pitch(side) + PERIPHERY_WIRE

    def drain(w):
        return chain.c_drain * w / CHAIN_L

    def gate(w):
        return chain.c_unit * w / CHAIN_L

    parts = {
        "cells": CELLS_PER_LINE * (device.c_junction + device.c_overlap),
        "wire": per_um * length,
        "sense latch": drain(SENSE_N) + drain(SENSE_P) + gate(SENSE_N) + gate(SENSE_P),
        "equaliser and tie": drain(EQUALISER) + drain(TIE),
        "write driver": drain(WRITE),
        "read buffer": gate(READ),
    }
    return parts, length


def word_line(figures, side):
    """Parts of one word line's capacitance without its driver, in F."""
    wires = kit.wire_figures()
    per_um = (WORD_LINE_WIDTH * kit.wire_figure(wires, "defaultareacap", "*poly active")
              + 2 * kit.wire_figure(wires, "defaultperimeter", "*poly active"))
    length = PAIRS * pitch(side)
    parts = {"gates": PAIRS * figures.device.c_gate_on, "wire": per_um * length}
    return parts, length


def cell_levels(figures, c_cell, c_bitline):
    """Stored levels after a write at VPP = 4.8 V and the word line's fall, and the kicks of both reads."""
    device, vdd = figures.device, figures.corner.vdd
    vbl = vdd / 2
    node = c_cell + device.c_junction
    line = c_bitline + device.c_junction

    one = memory.stored_high(VPP_LOW, vdd, device.vt0, device.gamma, device.phi2)
    vt_one = memory.threshold(one, device.vt0, device.gamma, device.phi2)
    one += memory.fall_step(device.c_overlap, node, one, vt_one, VPP_LOW, device.c_channel, ONE_FALL_SHARE)
    zero = memory.fall_step(device.c_overlap, node, 0.0, device.vt0, VPP_LOW, device.c_channel, ZERO_FALL_SHARE)

    vt_read = memory.threshold(vbl, device.vt0, device.gamma, device.phi2)
    kick_low = memory.kick(device.c_channel, device.c_overlap, VPP_LOW, vbl, vt_read, line, node)
    kick_high = memory.kick(device.c_channel, device.c_overlap, VPP_HIGH, vbl, vt_read, line, node)
    return {"one": one, "zero": zero, "kick_one": kick_low, "kick_zero": kick_high, "node": node, "line": line,
            "vbl": vbl}


def reads(figures, c_cell, c_bitline):
    """'1' read at VPP = 4.8 V and '0' read at 5.4 V, as magnitudes, and the levels behind them."""
    levels = cell_levels(figures, c_cell, c_bitline)
    one = memory.read_step(levels["node"], levels["line"], levels["one"], levels["vbl"], levels["kick_one"])
    zero = memory.read_step(levels["node"], levels["line"], levels["zero"], levels["vbl"], levels["kick_zero"])
    return one, -zero, levels


def read_limit(levels):
    """Lowest stored '1' whose read, with its kick, still meets the read_signal row."""
    needed = READ_SIGNAL - levels["kick_one"]
    return levels["vbl"] + needed * (levels["node"] + levels["line"]) / levels["node"]


def retention_time(figures, c_cell, c_bitline):
    """Time until a stored '1' at 85 C reads below the read_signal row, with the '1' read's kick."""
    levels = cell_levels(figures, c_cell, c_bitline)
    loss = levels["one"] - read_limit(levels)
    if loss <= 0:
        return 0.0
    return memory.retention_time(levels["node"], figures.leakage, loss)


def _smallest_side(condition, start=CAPM_MIN, stop=20.0):
    """Smallest side on the SIDE_STEP grid for which condition(side) holds; conditions only improve with size."""
    low, high = round(start / SIDE_STEP), round(stop / SIDE_STEP)
    if condition(low * SIDE_STEP):
        return low * SIDE_STEP
    if not condition(high * SIDE_STEP):
        raise ValueError(f"no storage MIM up to {stop} um meets the condition")
    while high - low > 1:
        middle = (low + high) // 2
        if condition(middle * SIDE_STEP):
            high = middle
        else:
            low = middle
    return round(high * SIDE_STEP, 2)


def storage(corner_figures, c_bitline):
    """Smallest square storage MIM side for each of the three conditions, and the side chosen."""
    def capacitance(figures, side):
        return kit.mim_capacitance(side, side, figures.corner.passives)

    def reads_hold(side):
        return all(min(reads(figures, capacitance(figures, side), c_bitline)[:2]) >= READ_SIGNAL
                   for figures in corner_figures)

    def retention_holds(side):
        return all(retention_time(figures, capacitance(figures, side), c_bitline) >= RETENTION
                   for figures in corner_figures)

    sides = {"read": _smallest_side(reads_hold), "quarter": 2 * CAPM_MIN, "retention": _smallest_side(retention_holds)}
    chosen = max(sides.values())
    return sides, max(sides, key=sides.get), chosen


# the chain from A[2:0] to WL
ADDRESS_FANOUT = 4          # NAND3 inputs on one address line
SHIFTER_ALPHA = 0.25        # cross-coupled pFET over pull-down nFET, weak so that the pull-down wins
FIRST_W = 1.0               # address inverter's nFET, um
DRIVER_ROW_PITCH = 5.0      # um of address line per row
COMPLEMENT = (0.42, 1.0)    # the shifter's input inverter, nFET and pFET width in um, the smallest tabled


def chain_stages(chain, vdd, vpp, alphas=None):
    """The decoder row's stages with the kit's currents at each supply; alphas replaces the balanced ratios."""
    cu = chain.c_unit
    drain = chain.c_drain / cu
    in_low, ip_low = chain.current_n[vdd], chain.current_p[vdd]
    in_high, ip_high = chain.current_n[vpp], chain.current_p[vpp]
    wires = kit.wire_figures()
    metal1 = (METAL1_WIDTH * kit.wire_figure(wires, "defaultareacap", "allm1 metal1")
              + 2 * kit.wire_figure(wires, "defaultperimeter", "allm1 metal1"))

    ratios = alphas or [decoder.balanced_alpha(in_low, ip_low), decoder.balanced_alpha(in_low, ip_low, series_n=3),
                        decoder.balanced_alpha(in_low, ip_low, series_p=2), SHIFTER_ALPHA,
                        decoder.balanced_alpha(in_high, ip_high)]
    inverter, nand, nor, shifter, output = ratios
    complement = cu * (COMPLEMENT[0] + COMPLEMENT[1]) / CHAIN_L

    # the shifter's pull-down works against its weak pFET, whose gate is still at 0 V, so the currents subtract;
    # its output also carries the other pFET's gate
    return [
        decoder.Stage("address inverter", 1, inverter, ADDRESS_FANOUT, in_low, vdd,
                      wire=ROWS * DRIVER_ROW_PITCH * metal1, drain_per_s=(1 + inverter) * drain, current_p=ip_low),
        decoder.Stage("NAND3", 3, nand, 1, in_low, vdd, drain_per_s=(1 + 3 * nand) * drain, current_p=ip_low),
        decoder.Stage("WLEN gate (NOR2)", 1, nor, 1, in_low, vdd, wire=complement, drain_per_s=(2 + nor) * drain,
                      series_p=2, current_p=ip_low),
        decoder.Stage("level shifter", 1, shifter, 1, in_low - shifter * ip_high, vpp, inputs_per_s=1,
                      drain_per_s=(1 + shifter) * drain + shifter, current_p=ip_high),
        decoder.Stage("output stage", 1, output, 1, in_high, vpp, drain_per_s=(1 + output) * drain, current_p=ip_high),
    ]


def tabled_width(device, width):
    """Width in the bin table at CHAIN_L nearest to `width` by ratio; ties go to the wider."""
    positive("width", width)
    widths = sorted({w for w, l, nf in bins.sizes(device) if l == CHAIN_L})
    if not widths:
        raise ValueError(f"{device} has no tabled width at L = {CHAIN_L} um")
    return min(reversed(widths), key=lambda tabled: abs(math.log(tabled / width)))


def word_line_chain(chain, vdd, vpp, c_word_line):
    """Equal-delay sizes, and the nearest sizes in the bin table with their delays.

    Returns (stages, sizes, delay) for the equal-delay solution and (stages, sizes, delays) for the drawn one.
    """
    stages = chain_stages(chain, vdd, vpp)
    sizes, delay = decoder.equal_delay(stages, FIRST_W / CHAIN_L, chain.c_unit, c_word_line)

    widths = [(tabled_width("nfet_g5v0d10v5", size * CHAIN_L),
               tabled_width("pfet_g5v0d10v5", size * CHAIN_L * stage.alpha)) for stage, size in zip(stages, sizes)]

    # rounding must not bring the shifter's pFET above SHIFTER_ALPHA of its nFET, or the pull-down may not win
    shifter_p = widths[3][1]
    shifter_n = min(w for w, l, nf in bins.sizes("nfet_g5v0d10v5")
                    if l == CHAIN_L and w >= max(widths[3][0], shifter_p / SHIFTER_ALPHA) - 1e-9)
    widths[3] = (shifter_n, shifter_p)
    drawn_stages = chain_stages(chain, vdd, vpp, alphas=[p / n for n, p in widths])
    drawn_sizes = [n / CHAIN_L for n, p in widths]
    # a falling address makes the word line rise, so the address inverter's output rises
    drawn_delays = decoder.edge_delays(drawn_stages, drawn_sizes, chain.c_unit, c_word_line, first_rising=True)
    return (stages, sizes, delay), (drawn_stages, drawn_sizes, drawn_delays), widths


# the path from WLEN to WL as drawn in wl_drivers and wl_driver: (name, nFET W, pFET W, nFETs and pFETs in
# series on the edge that matters, drain width on the output), each stage's output at its node of
# ENABLE_NODES; every L is 0.5 um but that of the shifter's pFETs
ENABLE_PATH = (
    ("WLEN inverter", 2.0, 4.0, 1, 1, 6.0),
    ("WLEN gate (NOR2)", 0.42, 1.0, 1, 2, 1.84),
    ("EN inverter", 0.42, 1.0, 1, 1, 1.42),
    ("NAND2 to S", 1.0, 1.0, 2, 1, 3.0),
    ("level shifter", 1.0, 0.42, 1, 1, 1.42),
    ("output stage", 0.42, 1.0, 1, 1, 1.42),
)
ENABLE_NODES = ("WLENB", "EN", "ENB", "S", "OUTB", "WL")
SHIFTER_P_L = 1.0


def _gate(chain, w, l=CHAIN_L):
    """Gate capacitance of a W x L device, from the chain's per-square figure at CHAIN_L."""
    return chain.c_unit * w * l / CHAIN_L ** 2


def enable_stages(chain, vdd, vpp, wiring=None):
    """Stages from WLEN to WL as drawn, and their sizes; wiring maps a node of ENABLE_NODES to its wire in F.

    Gates that hang on a node beside the path (the NAND2 that makes T, the shifter's other pFET) count with
    its wire. The shifter's pull-down works against its pFET, still on, so the currents subtract.
    """
    wiring = wiring or {}
    drain = chain.c_drain / chain.c_unit
    beside = {"EN": 2 * _gate(chain, 1.0), "S": 2 * _gate(chain, 1.0), "OUTB": _gate(chain, 0.42, SHIFTER_P_L)}
    stages, sizes = [], []
    for (name, n, p, series, series_p, drains), node in zip(ENABLE_PATH, ENABLE_NODES):
        high = name in ("level shifter", "output stage")
        supply = vpp if high else vdd
        current_n = chain.current_n[vdd if name != "output stage" else vpp]
        current_p = chain.current_p[supply]
        if name == "level shifter":
            current_n -= current_p * (p / SHIFTER_P_L) / (n / CHAIN_L)
        stages.append(decoder.Stage(name, series, p / n, ROWS if name == "WLEN inverter" else 1, current_n, supply,
                                    wiring.get(node, 0.0) + beside.get(node, 0.0),
                                    inputs_per_s=1 if name == "level shifter" else None,
                                    drain_per_s=drains / n * drain, series_p=series_p, current_p=current_p))
        sizes.append(n / CHAIN_L)
    return stages, sizes


def enable_delays(chain, vdd, vpp, c_word_line, wiring=None):
    """Each stage's delay from WLEN's rise to WL's, on the edge that each stage's output makes."""
    stages, sizes = enable_stages(chain, vdd, vpp, wiring)
    return decoder.edge_delays(stages, sizes, chain.c_unit, c_word_line, first_rising=False)


def pulse_charge(chain, vdd, c_word_line, vpp, wiring=None):
    """Charge drawn from VPP over one word-line pulse, up and down, as C V, and its parts in F.

    The word line and OUT charge from VPP as the line rises, and OUTB as it falls. OUT carries the shifter's
    drains on its side and the gate of the pFET on OUTB's side.
    """
    wiring = wiring or {}
    stages, sizes = enable_stages(chain, vdd, VPP_LOW, wiring)
    loads = decoder.loads(stages, sizes, chain.c_unit, c_word_line)
    _, _, p, _, _, drains = ENABLE_PATH[-2]
    out = chain.c_drain * drains / CHAIN_L + _gate(chain, p, SHIFTER_P_L) + wiring.get("OUT", 0.0)
    parts = {"word line": loads[-1], "OUTB": loads[-2], "OUT": out}
    return sum(parts.values()) * vpp, parts


@dataclass(frozen=True)
class PumpDesign:
    c_fly_drawn: float = 10.0    # um, side of each flying MIM
    c_wiring: float = 9.5e-15    # CLK to flying node, in parallel with Cf (extracted at c2bb9da)
    c_parasitic: float = 38e-15  # flying node to ground (extracted at c2bb9da)
    c_out: float = 16e-12
    f_min: float = 25e6
    f_max: float = 60e6
    loop_delay: float = 5e-9
    hysteresis: float = 0.040
    divider: float = 1e-6


def pump_corner(design, corner, vpp=VPP_REGULATED, vdd=None):
    """Ideal and refined charge and step per edge at one corner."""
    vdd = corner.vdd if vdd is None else vdd
    c_fly = kit.mim_capacitance(design.c_fly_drawn, design.c_fly_drawn, corner.passives)
    ideal = pump.charge_per_edge(c_fly, vdd, vpp)
    refined = pump.charge_per_edge(c_fly + design.c_wiring, vdd, vpp, design.c_parasitic)
    return {
        "c_fly": c_fly,
        "ideal_charge": ideal,
        "refined_charge": refined,
        "ideal_step": ideal / (c_fly + design.c_out),
        "refined_step": refined / (c_fly + design.c_wiring + design.c_out),
    }


def ripple_budget(design, corner, word_line_charge, step):
    """The ripple in whole edges at the oscillator's fastest, and its terms."""
    after = pump.edges_after_trip(design.loop_delay, design.f_max)
    droop = pump.droop(word_line_charge, design.c_out)
    total = pump.ripple(design.hysteresis, step, 1 + after, droop)
    return {"edges after trip": after, "edges": 1 + after, "step": step, "droop": droop, "total": total,
            "largest loop delay for one edge": 1 / (pump.EDGES_PER_PERIOD * design.f_max)}


def capacity(design, corner, vdd, vpp, word_line_charge, period=200e-9):
    """Output current at the slowest oscillator against the load: divider and one word-line rise a period."""
    c_fly = kit.mim_capacitance(design.c_fly_drawn, design.c_fly_drawn, corner.passives)
    ideal = pump.output_current(pump.charge_per_edge(c_fly, vdd, vpp), design.f_min)
    refined = pump.output_current(pump.charge_per_edge(c_fly + design.c_wiring, vdd, vpp, design.c_parasitic),
                                  design.f_min)
    load = design.divider + word_line_charge / period
    return {"ideal": ideal, "refined": refined, "load": load, "margin": refined / load if load else math.inf}
