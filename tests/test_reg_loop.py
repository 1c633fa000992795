"""The regulator loop on extracted netlists against hand sums: the burst's ripple against its terms, the
comparator's delay against the input pair's current integrated on XA, and the divider's tap against VPP / 4
while VPP moves faster than the legs can follow."""

import math
from pathlib import Path

import pytest

import runs
from posboost.analysis import devices, kit, ngspice
from runs import figure

# the ripple at the corner where the edges are typical of 3.6 V, and the delay at the typical corner; at
# 3.6 V pump_join keeps the second doubler still, so every edge of the burst is the first doubler's
RIPPLE_CORNER = "tt_3v6"
RIPPLE_RUN = f"{RIPPLE_CORNER}_noise_0"
DELAY_CORNER = "tt_3v0"
RIPPLE = 0.25

# measured over hand delay; 1.00 at commit 719a4a3, so half or twice the delay falls outside
DELAY_RATIO = (0.7, 1.4)

PAIR_W, PAIR_L = 2, 0.9          # one finger of the input pair, cells/pump_reg/devices.py
FINGERS = 4                      # fingers on each side
VREF = 1.275
PROBE_FREQUENCY = 1e7

# the tap over VPP at frequencies where the divider's capacitors alone set it; four equal 15 um capacitors
# gave 0.222 and 0.216 at tt, and the smaller lowest one 0.251 and 0.254 (cells/pump_reg/devices.py)
DIVIDER_FREQUENCIES = (1e6, 1e7)
DIVIDER_RATIO = 0.25
DIVIDER_TOLERANCE = 0.04

LOOP_SAMPLE = """\
bursts = 4
burst_pp_v = {pp}
vpp_at_crossing_v = 5.0755
pp_edges = {edges}
pp_start_droop_mv = {droop}
pp_vpp_at_crossing_v = {cross}
tap_trip_v = 1.2678
tap_trip_low_v = 1.2655
"""
DOUBLER_SAMPLE = """\
step_per_edge_mv    =  {step}
freq_mhz            =  4.14846e+01
edge_dip_mv = {dip}
"""
TRIP_SAMPLE = """\
trip_high_v = 5.051
trip_low_v = 5.0475
cmp_delay_ns = {delay}
tap_slope_mv_ns = {slope}
xa_swing_mv = {swing}
"""


def ripple_terms(loop, pump):
    """The burst's ripple and the terms of its hand sum, in V, from reg_loop's and doubler's figures."""
    upper, lower = figure(loop, "tap_trip_v"), figure(loop, "tap_trip_low_v")
    terms = {
        "hysteresis": 4 * (upper - lower),
        "lag": figure(loop, "pp_vpp_at_crossing_v") - 4 * upper,
        "edges": figure(loop, "pp_edges") * figure(pump, "step_per_edge_mv") * 1e-3,
        "droop": figure(loop, "pp_start_droop_mv") * 1e-3,
        "dip": figure(pump, "edge_dip_mv") * 1e-3,
    }
    return figure(loop, "burst_pp_v"), terms


def ripple_misses(loop, pump):
    measured, terms = ripple_terms(loop, pump)
    hand = sum(terms.values())
    if abs(measured / hand - 1) > RIPPLE:
        parts = ", ".join(f"{name} {value * 1e3:.1f}" for name, value in terms.items())
        return [f"the burst's ripple {measured * 1e3:.1f} mV is not within {RIPPLE:.0%} of the hand sum "
                f"{hand * 1e3:.1f} mV ({parts}, mV)"]
    return []


def pair_gm(corner, folder, v_gate, v_source, v_drain):
    """Transconductance and current of one finger of the input pair at its bias, body on VSS."""
    body = "\n".join([f"vg g 0 {v_gate}", f"vs s 0 {v_source}", f"vd d 0 {v_drain}",
                      f"xf d g s 0 sky130_fd_pr__nfet_03v3_nvt w={PAIR_W:g} l={PAIR_L:g} nf=1 "
                      f"{devices.diffusion(PAIR_W)}",
                      ".save @m.xf.msky130_fd_pr__nfet_03v3_nvt[gm] i(vd)", ".op"])
    plots = ngspice.run(ngspice.deck(f"input pair finger at {corner.name}", body, corner), folder, "finger")
    gm = float(ngspice.vector(plots, "Operating Point", "@m.xf.msky130_fd_pr__nfet_03v3_nvt[gm]")[0])
    return gm, -float(ngspice.vector(plots, "Operating Point", "i(vd)")[0])


def comparator_point(corner, folder, cells, vpp):
    """The extracted comparator's bias just under the upper trip, and the capacitance that XA presents."""
    probed = cells.replace(".ends pump_reg", f"iprobe VSS xa dc 0 ac 1\n.ends pump_reg", 1)
    if probed == cells:
        raise ValueError("the extracted netlist holds no pump_reg")
    (Path(folder) / "cells.spice").write_text(probed)
    body = "\n".join([".include cells.spice", f"vdd vdd 0 {corner.vdd}", "vss vss 0 0", f"vref vref 0 {VREF}",
                      f"ven en 0 {corner.vdd}", f"vvpp vpp 0 {vpp}",
                      "xdut vdd vss vpp vref en pump_on pump_reg",
                      ".save v(xdut.tap) v(xdut.cs) v(xdut.xa)", ".op",
                      f".ac lin 1 {PROBE_FREQUENCY:g} {PROBE_FREQUENCY:g}"])
    plots = ngspice.run(ngspice.deck(f"comparator at {corner.name}", body, corner), folder, "comparator")
    bias = {node: float(ngspice.vector(plots, "Operating Point", f"v(xdut.{node})")[0]) for node in ("tap", "cs", "xa")}
    admittance = 1 / ngspice.vector(plots, "AC Analysis", "v(xdut.xa)")[0]
    return bias, admittance.imag / (2 * math.pi * PROBE_FREQUENCY)


def delay_misses(found, transconductance, capacitance):
    """The comparator's delay against sqrt(2 C dV / (Gm s)), Gm the pair's transconductance into XA."""
    measured = figure(found, "cmp_delay_ns") * 1e-9
    slope = figure(found, "tap_slope_mv_ns") * 1e6
    swing = figure(found, "xa_swing_mv") * 1e-3
    if not (slope > 0 and swing > 0 and transconductance > 0 and capacitance > 0):
        return [f"a term of the hand delay is not positive: slope {slope}, swing {swing}, "
                f"Gm {transconductance}, C {capacitance}"]
    hand = math.sqrt(2 * capacitance * swing / (transconductance * slope))
    low, high = DELAY_RATIO
    if not low <= measured / hand <= high:
        return [f"the comparator's delay {measured * 1e9:.2f} ns is {measured / hand:.2f} times the hand "
                f"{hand * 1e9:.2f} ns (C {capacitance * 1e15:.2f} fF, swing {swing * 1e3:.0f} mV, "
                f"Gm {transconductance * 1e6:.2f} uS, slope {slope * 1e-6:.3f} mV/ns), not {low} to {high}"]
    return []


def divider_ratios(corner, folder, cells):
    """|tap / VPP| of the extracted pump_reg at each of DIVIDER_FREQUENCIES, VPP at 5.1 V."""
    (Path(folder) / "cells.spice").write_text(cells)
    low, high = DIVIDER_FREQUENCIES
    body = "\n".join([".include cells.spice", f"vdd vdd 0 {corner.vdd}", "vss vss 0 0", f"vref vref 0 {VREF}",
                      f"ven en 0 {corner.vdd}", "vvpp vpp 0 dc 5.1 ac 1",
                      "xdut vdd vss vpp vref en pump_on pump_reg", ".save v(xdut.tap)",
                      f".ac dec 1 {low:g} {high:g}"])
    plots = ngspice.run(ngspice.deck(f"divider at {corner.name}", body, corner), folder, "divider")
    return [abs(value) for value in ngspice.vector(plots, "AC Analysis", "v(xdut.tap)")]


def divider_misses(ratios):
    """The tap's ratio at each frequency against 1/4, within DIVIDER_TOLERANCE of it."""
    if len(ratios) != len(DIVIDER_FREQUENCIES):
        return [f"{len(ratios)} ratios for {len(DIVIDER_FREQUENCIES)} frequencies"]
    wrong = []
    for frequency, ratio in zip(DIVIDER_FREQUENCIES, ratios):
        if not (math.isfinite(ratio) and abs(ratio / DIVIDER_RATIO - 1) <= DIVIDER_TOLERANCE):
            wrong.append(f"the tap is {ratio:.4f} of VPP at {frequency:g} Hz, not within "
                         f"{DIVIDER_TOLERANCE:.0%} of {DIVIDER_RATIO}")
    return wrong


def corner_named(name):
    return {entry.name: entry for entry in kit.corners()}[name]


def test_burst_ripple_matches_its_terms():
    loop = runs.read("reg_loop", RIPPLE_RUN)
    pump = runs.read("doubler", RIPPLE_CORNER)
    wrong = ripple_misses(loop, pump)
    assert not wrong, "\n".join(wrong) + f"\n{loop}"


def test_comparator_delay_matches_hand(tmp_path):
    found = runs.read("reg_trip", DELAY_CORNER)
    cells = (runs.folder("reg_trip", DELAY_CORNER) / "cells.spice").read_text()
    corner = corner_named(DELAY_CORNER)
    bias, capacitance = comparator_point(corner, tmp_path, cells, figure(found, "trip_high_v") - 0.002)
    gm, _ = pair_gm(corner, tmp_path, bias["tap"], bias["cs"], bias["xa"])
    wrong = delay_misses(found, FINGERS * gm / 2, capacitance)
    assert not wrong, "\n".join(wrong) + f"\n{found}"


def test_divider_follows_vpp_at_speed(tmp_path):
    runs.read("reg_trip", DELAY_CORNER)
    cells = (runs.folder("reg_trip", DELAY_CORNER) / "cells.spice").read_text()
    ratios = divider_ratios(corner_named(DELAY_CORNER), tmp_path, cells)
    wrong = divider_misses(ratios)
    assert not wrong, "\n".join(wrong)


@pytest.mark.parametrize("ratios, fails", [
    ((0.2511, 0.2536), False),
    ((0.5, 0.5), True),               # twice the hand ratio
    ((0.1255, 0.2536), True),         # half of it at one frequency
    ((0.2221, 0.2156), True),         # four equal capacitors
    ((0.2511,), True),                # a frequency missing
    ((float("nan"), 0.2536), True),   # a ratio that is not a number
])
def test_divider_cases(ratios, fails):
    assert bool(divider_misses(list(ratios))) == fails


# the figures of reg_loop and doubler at tt_3v6 on the rebuilt loop: 93.0 mV against a hand sum of 121.0 mV,
# which counts the whole of the crossing edge
def loop_sample(pp=0.09301, edges=4, droop=16.429, cross=5.0755):
    return runs.parse(LOOP_SAMPLE.format(pp=pp, edges=edges, droop=droop, cross=cross), "sample")


def doubler_sample(step=22.677, dip=0.345):
    return runs.parse(DOUBLER_SAMPLE.format(step=step, dip=dip), "sample")


def test_ripple_sample_agrees():
    assert ripple_misses(loop_sample(), doubler_sample()) == []


@pytest.mark.parametrize("factor", [0.5, 2])
def test_ripple_off_by_two_fails(factor):
    assert ripple_misses(loop_sample(pp=0.09301 * factor), doubler_sample())


def test_ripple_with_step_and_dip_swapped_fails():
    assert ripple_misses(loop_sample(), doubler_sample(step=0.345, dip=22.677))


def test_ripple_missing_figure_fails():
    found = loop_sample()
    del found["pp_start_droop_mv"]
    with pytest.raises(ValueError, match="pp_start_droop_mv is missing"):
        ripple_misses(found, doubler_sample())


def test_ripple_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        ripple_misses(loop_sample(edges="6x"), doubler_sample())


# the figures of the run at commit 719a4a3: 26.2 ns at 0.843 mV/ns with XA falling 353 mV
def trip_sample(delay=26.199, slope=0.8433, swing=352.68):
    return runs.parse(TRIP_SAMPLE.format(delay=delay, slope=slope, swing=swing), "sample")


# the pair's Gm and XA's capacitance at that point: two fingers' 9.39 uS, and 15.4 fF
GM, C = 18.78e-6, 15.4e-15


def test_delay_sample_agrees():
    assert delay_misses(trip_sample(), GM, C) == []


@pytest.mark.parametrize("factor", [0.5, 2])
def test_delay_off_by_two_fails(factor):
    assert delay_misses(trip_sample(delay=26.199 * factor), GM, C)


def test_delay_with_slope_and_swing_swapped_fails():
    assert delay_misses(trip_sample(slope=352.68, swing=0.8433), GM, C)


def test_delay_missing_figure_fails():
    found = trip_sample()
    del found["xa_swing_mv"]
    with pytest.raises(ValueError, match="xa_swing_mv is missing"):
        delay_misses(found, GM, C)


def test_delay_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        delay_misses(trip_sample(slope="0.84.33"), GM, C)


def test_delay_negative_term_fails():
    assert delay_misses(trip_sample(swing=-352.68), GM, C)


@pytest.mark.parametrize("test", [test_burst_ripple_matches_its_terms, test_comparator_delay_matches_hand,
                                  test_divider_follows_vpp_at_speed])
def test_missing_run_fails(monkeypatch, tmp_path, test):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "posboost")
    with pytest.raises(pytest.fail.Exception, match="signoff run signoff/posboost.toml"):
        test() if test is test_burst_ripple_matches_its_terms else test(tmp_path)
