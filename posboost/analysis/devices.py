"""SKY130 operating points of the thick-oxide devices, from ngspice runs of the kit's models."""

import math
from dataclasses import dataclass, replace

import numpy as np
from scipy.optimize import curve_fit

from ..primitives.mos import SD_LENGTH
from . import ngspice
from .values import positive

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"

# the bit cell's pass device, and the square-ish device whose current and capacitance scale the gate chain
PASS_W, PASS_L = 0.42, 0.5
CHAIN_W, CHAIN_L = 2.0, 0.5

BODY_BIAS = (0.0, 0.5, 1.0, 1.5, 2.0, 2.5, 3.0, 3.5)
VDS_LINEAR = 0.1
FREQUENCY = 1e6

# ngspice's default gmin would add 2.9 pA at 2.9 V, far more than the junction's own leakage
LEAKAGE_GMIN = 1e-18
LEAKAGE_GMIN_DEFAULT = 1e-12

DIFFUSION = SD_LENGTH / 1000


def diffusion(w, fingers=1):
    """Area and perimeter of the drain, and the same of the source, as ngspice parameters.

    Of nf fingers, (nf + 1) / 2 share each contacted diffusion, as in the kit's xschem symbols.
    """
    finger = w / fingers
    sides = (fingers + 1) // 2
    area, perimeter = sides * finger * DIFFUSION, 2 * sides * (finger + DIFFUSION)
    return f"ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}"


def ac_capacitance(plots, source, frequency=FREQUENCY):
    """Capacitance seen by an AC source of 1 V, from the imaginary part of its current."""
    current = ngspice.vector(plots, "AC Analysis", source)[0]
    return abs(current.imag) / (2 * math.pi * frequency)


def at_temperature(corner, temp):
    return replace(corner, temp=temp)


def _instance(name, d, g, s, b, model, w, l):
    return f"x{name} {d} {g} {s} {b} {model} w={w:g} l={l:g} nf=1 {diffusion(w)}"


def _probe(name, model, parameter):
    return f"@m.x{name}.m{model}[{parameter}]"


@dataclass(frozen=True)
class PassDevice:
    """Figures of the pass device at one corner, in SI units."""
    corner: str
    vt0: float
    gamma: float
    phi2: float
    thresholds: tuple        # (v_source_body, vth) as the model gives them
    c_overlap: float         # gate to one terminal with the device off
    c_gate_on: float         # whole gate with the channel formed
    c_channel: float         # c_gate_on less both overlaps
    c_junction: float        # one diffusion to the body at the cell's reverse bias
    bias_on: tuple           # (v_gate, v_channel) of c_gate_on


@dataclass(frozen=True)
class ChainDevices:
    """Saturation current per square and gate and drain capacitance per square, at each supply."""
    corner: str
    current_n: dict          # supply -> A per square
    current_p: dict
    c_unit: float            # gate capacitance of one square nFET, averaged over the swing
    c_drain: float           # drain junction capacitance per square of nFET width


def _body_effect(vsb, vt0, gamma, phi2):
    return vt0 + gamma * (np.sqrt(vsb + phi2) - np.sqrt(phi2))


def fit_body_effect(points):
    """vt0, gamma and 2 phi_F fitted to (v_source_body, vth) points."""
    if len(points) < 3:
        raise ValueError(f"{len(points)} threshold points cannot fix three parameters")
    vsb = np.array([point[0] for point in points], dtype=float)
    vth = np.array([point[1] for point in points], dtype=float)
    if not (np.all(np.isfinite(vsb)) and np.all(np.isfinite(vth))):
        raise ValueError("a threshold point is not finite")
    (vt0, gamma, phi2), _ = curve_fit(_body_effect, vsb, vth, p0=(vth[0], 0.5, 0.7),
                                      bounds=([-2, 0, 0.05], [3, 5, 3]))
    worst = float(np.max(np.abs(_body_effect(vsb, vt0, gamma, phi2) - vth)))
    if worst > 0.02:
        raise ValueError(f"the body-effect fit misses a threshold point by {worst * 1000:.0f} mV")
    return float(vt0), float(gamma), float(phi2)


def pass_device(corner, folder, v_gate_on=5.4, v_channel=None, v_reverse=1.5):
    """Threshold and body effect, overlap, gate and junction capacitance of the bit cell's pass device."""
    v_channel = corner.vdd / 2 if v_channel is None else v_channel
    lines = []
    for index, vsb in enumerate(BODY_BIAS):
        lines += [f"vs{index} s{index} 0 {vsb}", f"vd{index} d{index} 0 {vsb + VDS_LINEAR}",
                  f"vg{index} g{index} 0 {vsb + 1.0}", _instance(f"t{index}", f"d{index}", f"g{index}", f"s{index}", "0",
                                                                  NFET, PASS_W, PASS_L)]

    # off: gate and source at 0 V and the drain reverse-biased; on: source and drain joined at the channel
    lines += ["vgo go 0 0 ac 1", f"vdo do 0 {v_reverse}", "vso so 0 0",
              _instance("off", "do", "go", "so", "0", NFET, PASS_W, PASS_L),
              f"vgn gn 0 {v_gate_on} ac 1", f"vcn cn 0 {v_channel}",
              _instance("on", "cn", "gn", "cn", "0", NFET, PASS_W, PASS_L),
              "vgj gj 0 0", f"vsj sj 0 {v_reverse} ac 1", "vdj dj 0 0",
              _instance("junction", "dj", "gj", "sj", "0", NFET, PASS_W, PASS_L)]
    saves = [_probe(f"t{index}", NFET, "vth") for index in range(len(BODY_BIAS))]
    lines += [".save " + " ".join(saves + ["i(vdo)", "i(vgn)", "i(vsj)"]), ".op", f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    plots = ngspice.run(ngspice.deck(f"pass device at {corner.name}", "\n".join(lines), corner), folder, "pass")

    thresholds = tuple((vsb, float(ngspice.vector(plots, "Operating Point", _probe(f"t{index}", NFET, "vth"))[0]))
                       for index, vsb in enumerate(BODY_BIAS))
    vt0, gamma, phi2 = fit_body_effect(thresholds)

    c_overlap = ac_capacitance(plots, "i(vdo)")
    c_gate_on = ac_capacitance(plots, "i(vgn)")
    c_junction = ac_capacitance(plots, "i(vsj)")
    return PassDevice(corner.name, vt0, gamma, phi2, thresholds, c_overlap, c_gate_on,
                      c_gate_on - 2 * c_overlap, c_junction, (v_gate_on, v_channel))


def chain_devices(corner, folder, supplies):
    """Current per square of both 5 V devices at each supply, and the gate and drain capacitance per square."""
    squares = CHAIN_W / CHAIN_L
    lines = []
    for index, supply in enumerate(supplies):
        positive("supply", supply)
        lines += [f"vdn{index} dn{index} 0 {supply}", f"vgn{index} gn{index} 0 {supply}",
                  _instance(f"n{index}", f"dn{index}", f"gn{index}", "0", "0", NFET, CHAIN_W, CHAIN_L),
                  f"vsp{index} sp{index} 0 {supply}", f"vdp{index} dp{index} 0 0", f"vgp{index} gp{index} 0 0",
                  _instance(f"p{index}", f"dp{index}", f"gp{index}", f"sp{index}", f"sp{index}", PFET, CHAIN_W, CHAIN_L)]

    # gate capacitance at both ends of the swing, drain and source tied to ground, and the drain junction
    vdd = corner.vdd
    lines += ["vg0 cg0 0 0 ac 1", _instance("c0", "0", "cg0", "0", "0", NFET, CHAIN_W, CHAIN_L),
              f"vg1 cg1 0 {vdd} ac 1", _instance("c1", "0", "cg1", "0", "0", NFET, CHAIN_W, CHAIN_L),
              f"vdj dj 0 {vdd / 2} ac 1", _instance("j", "dj", "0", "0", "0", NFET, CHAIN_W, CHAIN_L)]
    sources = [f"i(vdn{index})" for index in range(len(supplies))] + [f"i(vdp{index})" for index in range(len(supplies))]
    lines += [".save " + " ".join(sources + ["i(vg0)", "i(vg1)", "i(vdj)"]), ".op",
              f".ac lin 1 {FREQUENCY:g} {FREQUENCY:g}"]
    plots = ngspice.run(ngspice.deck(f"chain devices at {corner.name}", "\n".join(lines), corner), folder, "chain")

    current_n, current_p = {}, {}
    for index, supply in enumerate(supplies):
        current_n[supply] = abs(float(ngspice.vector(plots, "Operating Point", f"i(vdn{index})")[0])) / squares
        current_p[supply] = abs(float(ngspice.vector(plots, "Operating Point", f"i(vdp{index})")[0])) / squares

    c_unit = (ac_capacitance(plots, "i(vg0)") + ac_capacitance(plots, "i(vg1)")) / 2 / squares
    c_drain = ac_capacitance(plots, "i(vdj)") / squares
    return ChainDevices(corner.name, current_n, current_p, c_unit, c_drain)


def leakage(corner, folder, v_cell, v_bitline, temp=85):
    """Current out of a stored '1' through the off pass device at `temp`, and the junction's share of it.

    The junction case joins the device's drain to the cell, so its channel carries nothing.
    """
    lines = ["vwl wl 0 0", f"vbl bl 0 {v_bitline}", f"vc c 0 {v_cell}",
             _instance("cell", "bl", "wl", "c", "0", NFET, PASS_W, PASS_L),
             f"vj j 0 {v_cell}", "vwj wj 0 0",
             _instance("junction", "j", "wj", "j", "0", NFET, PASS_W, PASS_L),
             ".save i(vc) i(vj)", ".op"]
    hot = at_temperature(corner, temp)
    text = ngspice.deck(f"cell leakage at {corner.name}, {temp:g} C", "\n".join(lines), hot,
                        options=f"gmin={LEAKAGE_GMIN:g}")
    plots = ngspice.run(text, folder, "leakage")
    total = -float(ngspice.vector(plots, "Operating Point", "i(vc)")[0])
    junction = -float(ngspice.vector(plots, "Operating Point", "i(vj)")[0]) / 2
    return total, junction


def off_current(corner, folder, v_cell, lengths, temp=85):
    """Channel current out of a stored '1' with the word line and the bit line at 0 V, for each pass length."""
    lines = ["vwl wl 0 0", "vbl bl 0 0"]
    for index, length in enumerate(lengths):
        positive("length", length)
        lines += [f"vc{index} c{index} 0 {v_cell}", _instance(f"cell{index}", "bl", "wl", f"c{index}", "0", NFET, PASS_W, length)]
    lines += [".save " + " ".join(f"i(vc{index})" for index in range(len(lengths))), ".op"]
    hot = at_temperature(corner, temp)
    text = ngspice.deck(f"off current at {corner.name}, {temp:g} C", "\n".join(lines), hot,
                        options=f"gmin={LEAKAGE_GMIN:g}")
    plots = ngspice.run(text, folder, "off")
    return {length: -float(ngspice.vector(plots, "Operating Point", f"i(vc{index})")[0])
            for index, length in enumerate(lengths)}


def diode_current(corner, folder, w, l, v_source_gate):
    """Current of one diode-connected pfet_g5v0d10v5 with its body at its source, v_source_gate across it."""
    lines = [f"vs s 0 {positive('v_source_gate', v_source_gate)}",
             _instance("leg", "0", "0", "s", "s", PFET, positive("w", w), positive("l", l)),
             ".save i(vs)", ".op"]
    plots = ngspice.run(ngspice.deck(f"divider leg at {corner.name}", "\n".join(lines), corner), folder, "leg")
    return -float(ngspice.vector(plots, "Operating Point", "i(vs)")[0])
