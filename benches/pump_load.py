"""pump_load's figures: VPP in the load window and in the noise window, and the terms of the ripple budget.

The load window runs from LOAD[0] to LOAD[1] and the noise window from NOISE[0] to NOISE[1]
(benches/pump_load.sp). In each, VPP's least and largest values and their difference are printed.

The terms of the ripple budget are measured in the load window, from the loop's own switching:
- hysteresis_mv: four times the tap's span between the comparator's switching points, the highest tap at
  a rise of CMP (the stop) less the lowest at a fall (the start). The comparator switches late, so this is
  the static hysteresis with the lag of each trip in it.
- edges_after_trip: the most plate edges (CLK1 and CLK2, either way) from a rise of CMP to its next fall.
- stop_delay_ns: the longest time from a rise of CMP to the last plate edge before its next fall; the
  comparator's own decision time, which reg_loop's loop_delay_ns holds, is not in it.
- step_per_edge_mv: the median rise of VPP from one plate edge to the next within a burst.
- wl_droop_mv: the largest fall of VPP across a rise of WLEN while the pump is stopped, from 1 ns before
  it to the least VPP in the DROOP ns after it.
- edge_dip_mv: at a plate edge away from WLEN's edges, VPP's highest value in the DIP ns before it less
  its least in the DIP ns on either side; the largest over the first FIRST_EDGES edges of each burst,
  where VPP's least value falls. edge_dip_all_mv is the largest over every edge, the second doubler's
  first edge at the join among them.
A term that needs an edge, a stop or a start that does not come prints FAIL_EDGES or FAIL_MV, which the
budget's sum cannot meet.

The mean supply current over each window is printed too, from VDD's source.
"""

import sys

import numpy as np

from waves import crossings, load

COLUMNS = ["time", "v(vpp)", "v(xdut.xreg_tap)", "v(xdut.xreg_cmp)", "v(xdut.pump_on)", "v(xdut.clk1)",
           "v(xdut.clk2)", "v(wlen)", "v(vdd)", "i(vdd)"]
LOAD = (0.3e-6, 1.5e-6)
NOISE = (1.5e-6, 3.0e-6)
DROOP = 15e-9
DIP = 1.5e-9
STEP_GAP = 15e-9       # two plate edges further apart than this are not in one burst
WLEN_CLEAR = 10e-9     # edges this close after an edge of WLEN are left out of the dip
FIRST_EDGES = 2
FAIL_EDGES = 99
FAIL_MV = 999.0


def window(time, span):
    return (time >= span[0]) & (time <= span[1])


def extremes(time, vpp, span):
    chosen = window(time, span)
    if chosen.sum() < 2 or time[-1] < span[1]:
        sys.exit(f"pump_load.py: the run does not span {span[0] * 1e6:g} to {span[1] * 1e6:g} us")
    return vpp[chosen].min(), vpp[chosen].max()


def plate_edges(waves, vdd):
    time = waves["time"]
    return np.sort(np.concatenate([crossings(time, waves[name], vdd / 2)[0]
                                   for name in ("v(xdut.clk1)", "v(xdut.clk2)")]))


def at(time, value, moment):
    return float(np.interp(moment, time, value))


def terms(waves, vdd, span=LOAD):
    """The budget's terms in the window span, by name; FAIL values where a needed edge is missing."""
    time, vpp, tap = waves["time"], waves["v(vpp)"], waves["v(xdut.xreg_tap)"]
    inside = lambda moments: moments[(moments >= span[0]) & (moments <= span[1])]
    switches, rising, _ = crossings(time, waves["v(xdut.xreg_cmp)"], vdd / 2)
    stops, starts = inside(switches[rising]), inside(switches[~rising])
    plates = plate_edges(waves, vdd)
    found = {}

    if len(stops) and len(starts):
        upper = max(at(time, tap, moment) for moment in stops)
        lower = min(at(time, tap, moment) for moment in starts)
        found["hysteresis_mv"] = 4 * (upper - lower) * 1e3
    else:
        found["hysteresis_mv"] = FAIL_MV

    counts, delays = [], []
    for stop in stops:
        later = switches[~rising & (switches > stop)]
        until = later[0] if len(later) else time[-1]
        after = plates[(plates > stop) & (plates < until)]
        counts.append(len(after))
        delays.append(after[-1] - stop if len(after) else 0.0)
    found["edges_after_trip"] = max(counts) if counts else FAIL_EDGES
    found["stop_delay_ns"] = max(delays) * 1e9 if delays else FAIL_MV

    chosen = inside(plates)
    pairs = [(first, second) for first, second in zip(chosen[:-1], chosen[1:]) if second - first < STEP_GAP]
    if pairs:
        rises = [at(time, vpp, second - 0.2e-9) - at(time, vpp, first - 0.2e-9) for first, second in pairs]
        found["step_per_edge_mv"] = float(np.median(rises)) * 1e3
    else:
        found["step_per_edge_mv"] = FAIL_MV

    wlen_edges, wlen_rising, _ = crossings(time, waves["v(wlen)"], vdd / 2)
    pump_on = waves["v(xdut.pump_on)"]
    droops = []
    for rise in inside(wlen_edges[wlen_rising]):
        around = (time >= rise - 5e-9) & (time <= rise + DROOP)
        if (pump_on[around] > vdd / 2).any():
            continue
        following = (time >= rise) & (time <= rise + DROOP)
        droops.append(at(time, vpp, rise - 1e-9) - vpp[following].min())
    found["wl_droop_mv"] = max(droops) * 1e3 if droops else FAIL_MV

    dips, firsts = [], []
    for index, edge in enumerate(chosen):
        first = index < FIRST_EDGES or chosen[index - FIRST_EDGES] < edge - FIRST_EDGES * STEP_GAP
        earlier = wlen_edges[wlen_edges <= edge]
        if len(earlier) and edge - earlier[-1] < WLEN_CLEAR:
            continue
        before = (time >= edge - DIP) & (time <= edge)
        around = (time >= edge - DIP) & (time <= edge + DIP)
        if before.sum() < 2:
            sys.exit(f"pump_load.py: fewer than two samples in the {DIP * 1e9:g} ns before the plate edge at "
                     f"{edge * 1e9:.2f} ns")
        dips.append(vpp[before].max() - vpp[around].min())
        if first:
            firsts.append(dips[-1])
    found["edge_dip_mv"] = max(firsts) * 1e3 if firsts else FAIL_MV
    found["edge_dip_all_mv"] = max(dips) * 1e3 if dips else FAIL_MV
    return found


def mean_current(time, current, span):
    """The mean current out of VDD's source over span, by the trapezoid rule."""
    chosen = window(time, span)
    charge = np.trapezoid(current[chosen], time[chosen])
    return -charge / (time[chosen][-1] - time[chosen][0])


def main():
    waves, vdd = load("pump_load.py", "pump_load.txt", COLUMNS)
    time, vpp = waves["time"], waves["v(vpp)"]
    low, high = extremes(time, vpp, LOAD)
    noise_low, noise_high = extremes(time, vpp, NOISE)
    print(f"vpp_min_v = {low:.5f}")
    print(f"vpp_max_v = {high:.5f}")
    print(f"ripple_v = {high - low:.5f}")
    print(f"noise_vpp_min_v = {noise_low:.5f}")
    print(f"noise_vpp_max_v = {noise_high:.5f}")
    print(f"noise_ripple_v = {noise_high - noise_low:.5f}")
    found = terms(waves, vdd)
    print(f"hysteresis_mv = {found['hysteresis_mv']:.3f}")
    print(f"edges_after_trip = {found['edges_after_trip']}")
    print(f"stop_delay_ns = {found['stop_delay_ns']:.3f}")
    print(f"step_per_edge_mv = {found['step_per_edge_mv']:.3f}")
    print(f"wl_droop_mv = {found['wl_droop_mv']:.3f}")
    print(f"edge_dip_mv = {found['edge_dip_mv']:.3f}")
    print(f"edge_dip_all_mv = {found['edge_dip_all_mv']:.3f}")
    for name, span in (("load", LOAD), ("noise", NOISE)):
        switches, rising, _ = crossings(time, waves["v(xdut.pump_on)"], vdd / 2)
        print(f"{name}_bursts = {int(((switches >= span[0]) & (switches <= span[1]) & rising).sum())}")
        print(f"{name}_idd_ua = {mean_current(time, waves['i(vdd)'], span) * 1e6:.3f}")


if __name__ == "__main__":
    main()
