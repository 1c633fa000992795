"""ngspice runs of small circuits that check the hand figures: a cell on a bit line, its write, its leakage."""

import math

import numpy as np

from . import ngspice
from .devices import LEAKAGE_GMIN, NFET, PASS_L, PASS_W, PFET, ac_capacitance, at_temperature, diffusion
from .values import positive

EDGE = 1e-9
SETTLE = 20e-9


def _final(plots, name):
    return float(ngspice.vector(plots, "Transient Analysis", name)[-1])


def _at(plots, name, time):
    times = ngspice.vector(plots, "Transient Analysis", "time").real
    values = ngspice.vector(plots, "Transient Analysis", name).real
    if not times[0] <= time <= times[-1]:
        raise ngspice.SimulationError(f"{time:g} s is outside the run's {times[0]:g} to {times[-1]:g} s")
    return float(np.interp(time, times, values))


def cell(pass_w=PASS_W, pass_l=PASS_L):
    return f"xcell bl wl c 0 {NFET} w={pass_w:g} l={pass_l:g} nf=1 {diffusion(pass_w)}"


def read(corner, folder, c_cell, c_bitline, v_cell, v_bitline, v_word_line, name="read"):
    """Bit-line change when the word line rises to v_word_line on a cell at v_cell and a floating bit line."""
    positive("c_cell", c_cell)
    positive("c_bitline", c_bitline)
    body = f"""
vwl wl 0 pwl(0 0 {EDGE:g} 0 {2 * EDGE:g} {v_word_line})
{cell()}
cs c 0 {c_cell:g}
cbl bl 0 {c_bitline:g}
.ic v(bl)={v_bitline} v(c)={v_cell}
.tran 10p {SETTLE:g} uic
.save v(bl) v(c)
"""
    plots = ngspice.run(ngspice.deck(f"read of {v_cell:g} V at {corner.name}", body, corner), folder, name)
    return _final(plots, "v(bl)") - v_bitline


def coupling(corner, folder, c_coupling, c_node, v_from, v_to, v_node=0.0):
    """Step on a node held by c_node when a source behind c_coupling moves from v_from to v_to."""
    positive("c_coupling", c_coupling)
    positive("c_node", c_node)
    body = f"""
vagg agg 0 pwl(0 {v_from} {EDGE:g} {v_from} {2 * EDGE:g} {v_to})
cc agg c {c_coupling:g}
cn c 0 {c_node:g}
.ic v(c)={v_node} v(agg)={v_from}
.tran 10p {5 * EDGE:g} uic
.save v(c)
"""
    plots = ngspice.run(ngspice.deck(f"coupling at {corner.name}", body, corner), folder, "coupling")
    return _final(plots, "v(c)") - v_node


def write(corner, folder, c_cell, v_bitline, v_word_line, v_start=0.0, width=20e-9, fall=EDGE, name="write"):
    """A write through the pass device: the cell at the end of the pulse, and after the word line's fall."""
    positive("c_cell", c_cell)
    rise_end = 2 * EDGE
    fall_start = rise_end + width
    end = fall_start + fall + 10 * EDGE
    body = f"""
vwl wl 0 pwl(0 0 {EDGE:g} 0 {rise_end:g} {v_word_line} {fall_start:g} {v_word_line} {fall_start + fall:g} 0)
vbl bl 0 {v_bitline}
{cell()}
cs c 0 {c_cell:g}
.ic v(c)={v_start}
.tran 10p {end:g} uic
.save v(c)
"""
    plots = ngspice.run(ngspice.deck(f"write of {v_bitline:g} V at {corner.name}", body, corner), folder, name)
    return _at(plots, "v(c)", fall_start), _final(plots, "v(c)")


def retention(corner, folder, c_cell, v_cell, v_bitline, loss, stop, temp=85):
    """Time for a stored '1' to lose `loss` volts with the word line at 0 V and the bit line held."""
    positive("loss", loss)
    positive("stop", stop)
    body = f"""
vwl wl 0 0
vbl bl 0 {v_bitline}
{cell()}
cs c 0 {c_cell:g}
.ic v(c)={v_cell}
.tran {stop / 200:g} {stop:g} 0 {stop / 200:g} uic
.save v(c)
"""
    hot = at_temperature(corner, temp)
    text = ngspice.deck(f"retention at {corner.name}, {temp:g} C", body, hot, options=f"gmin={LEAKAGE_GMIN:g} reltol=1e-6")
    plots = ngspice.run(text, folder, "retention")
    times = ngspice.vector(plots, "Transient Analysis", "time").real
    values = ngspice.vector(plots, "Transient Analysis", "v(c)").real
    below = np.nonzero(values <= v_cell - loss)[0]
    if below.size == 0:
        return float("inf")
    index = below[0]
    if index == 0:
        return 0.0
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return float(t0 + (v_cell - loss - v0) * (t1 - t0) / (v1 - v0))


def _fet(name, d, g, s, b, model, w, l=0.5):
    fingers = max(1, math.ceil(w / 5.0))
    return f"x{name} {d} {g} {s} {b} {model} w={w:.4g} l={l:g} nf={fingers} {diffusion(w, fingers)}"


def _inverter(name, a, y, supply, n_w, p_w):
    return [_fet(f"{name}n", y, a, "0", "0", NFET, n_w), _fet(f"{name}p", y, a, supply, supply, PFET, p_w)]


def _nand3(name, inputs, y, n_w, p_w):
    a, b, c = inputs
    return [_fet(f"{name}n1", y, a, f"{name}x1", "0", NFET, n_w), _fet(f"{name}n2", f"{name}x1", b, f"{name}x2", "0", NFET, n_w),
            _fet(f"{name}n3", f"{name}x2", c, "0", "0", NFET, n_w)] + [
            _fet(f"{name}p{index}", y, gate, "vdd", "vdd", PFET, p_w) for index, gate in enumerate(inputs)]


def _nor2(name, a, b, y, n_w, p_w):
    return [_fet(f"{name}n1", y, a, "0", "0", NFET, n_w), _fet(f"{name}n2", y, b, "0", "0", NFET, n_w),
            _fet(f"{name}p1", y, a, f"{name}x", "vdd", PFET, p_w), _fet(f"{name}p2", f"{name}x", b, "vdd", "vdd", PFET, p_w)]


CHAIN_NODES = ("ab", "nd", "en", "outb", "wl")


def chain(corner, folder, widths, complement, vdd, vpp, address_wire, c_word_line, fanout_loads=3):
    """The decoder row from an address edge to the word line: each node's delay, for both edges.

    widths holds (nFET, pFET) in um of the address inverter, NAND3, NOR2, level shifter and output stage.
    The address falls at 2 ns and rises at 22 ns; the row's other NAND3 inputs and WLEN are active. Returns
    {node: (delay after the falling address, delay after the rising address)}, each node's first half-swing
    crossing after the edge less the previous node's.
    """
    inverter, nand, nor, shifter, output = widths
    lines = [f"vdd vdd 0 {vdd}", f"vpp vpp 0 {vpp}", "vwlenb wlenb 0 0",
             f"va a 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 22n 0 22.1n {vdd})"]
    lines += _inverter("ia", "a", "ab", "vdd", *inverter)
    lines.append(f"cwire ab 0 {address_wire:g}")
    lines += _nand3("nd", ("ab", "vdd", "vdd"), "nd", *nand)
    for index in range(fanout_loads):
        lines += _nand3(f"ld{index}", ("ab", "0", "0"), f"ld{index}y", *nand)
    lines += _nor2("ng", "nd", "wlenb", "en", *nor)
    lines += _inverter("ls", "en", "enb", "vdd", *complement)
    lines += [_fet("lsn1", "outb", "en", "0", "0", NFET, shifter[0]), _fet("lsn2", "out", "enb", "0", "0", NFET, shifter[0]),
              _fet("lsp1", "outb", "out", "vpp", "vpp", PFET, shifter[1]),
              _fet("lsp2", "out", "outb", "vpp", "vpp", PFET, shifter[1])]
    lines += _inverter("out", "outb", "wl", "vpp", *output)
    lines += [f"cwl wl 0 {c_word_line:g}", ".tran 5p 42n", ".save v(a) " + " ".join(f"v({node})" for node in CHAIN_NODES)]
    plots = ngspice.run(ngspice.deck(f"word-line chain at {corner.name}", "\n".join(lines), corner), folder, "chain")

    times = ngspice.vector(plots, "Transient Analysis", "time").real
    swings = {"a": vdd, "ab": vdd, "nd": vdd, "en": vdd, "outb": vpp, "wl": vpp}

    def crossing(node, after):
        values = ngspice.vector(plots, "Transient Analysis", f"v({node})").real
        level = swings[node] / 2
        start = np.searchsorted(times, after)
        above = values[start:] > level
        changes = np.nonzero(above[1:] != above[:-1])[0]
        if changes.size == 0:
            raise ngspice.SimulationError(f"{node} does not cross {level:g} V after {after:g} s")
        index = start + changes[0]
        t0, t1, v0, v1 = times[index], times[index + 1], values[index], values[index + 1]
        return float(t0 + (level - v0) * (t1 - t0) / (v1 - v0))

    found = {}
    for start in (2e-9, 22e-9):
        previous = crossing("a", start - 0.1e-9)
        for node in CHAIN_NODES:
            here = crossing(node, start - 0.1e-9)
            found.setdefault(node, []).append(here - previous)
            previous = here
    return {node: tuple(values) for node, values in found.items()}


def mim(corner, folder, side):
    """Capacitance of one square cap_mim_m3_1 of `side` um, from an AC run."""
    positive("side", side)
    body = f"""
vt t 0 0 ac 1
xcap t 0 sky130_fd_pr__cap_mim_m3_1 w={side:g} l={side:g}
.save i(vt)
.ac lin 1 1meg 1meg
"""
    plots = ngspice.run(ngspice.deck(f"storage MIM at {corner.name}", body, corner), folder, "mim")
    return ac_capacitance(plots, "i(vt)")
