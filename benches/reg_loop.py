"""reg_loop's figures for the regulation bursts of the pump under a word-line load.

Before T1 the oscillator is off and a source ramps VPP slowly: the tap's level where CMP rises is the
upper trip, and where it falls on the way back down the lower trip. After T1 the first burst starts at
PUMP_ON's first rise, and each later one at PUMP_ON's first rise after the tap has passed down through the
lower level since the last crossing, so that PUMP_ON's chatter within a burst starts none. A burst's
crossing is the tap's first upward pass through the upper level after its start. Its edges are the plate
edges (either way, on CLK1 and CLK2) after the crossing and before the next start, and its delay runs from
the crossing to the later of PUMP_ON's first fall after it and its last edge. Its peak is VPP's largest
value up to the next crossing and its ripple that peak less the least VPP after it, up to the next
crossing. Its start delay runs from the tap's last downward pass through the lower level before the next
start to the next burst's first plate edge. VPP's least value is taken from the first burst's crossing to
the end of the last burst counted, and PUMP_ON's edges from a burst's start to the next.

A burst is whole when the next burst's crossing exists, and the figures are the worst over the first
BURSTS whole bursts. A missing trip level, crossing or stop, or fewer whole bursts, prints failing values:
99 edges, the whole run after T1 as the delay, a ripple of 9.99 V, a least VPP of 0 V, and VPP's largest
value after T1 as the peak.

The supply currents of pump_join and of the clocks are the means over the stretch before T1 (static, the
oscillator held off by EN) and over the time PUMP_ON is high after T1 (running).
"""

import math
import sys

import numpy as np

from waves import crossings, load

COLUMNS = ["time", "v(vpp)", "v(xreg.tap)", "v(xreg.cmp)", "v(pump_on)", "v(clk1)", "v(clk2)", "i(vjoin)",
           "i(vclk)"]
T1 = 14.5e-6          # t1 in benches/reg_loop.sp
STATIC = (1e-6, T1 - 0.5e-6)
BURSTS = 4
NO_EDGE = 99
NO_RIPPLE = 9.99      # fails pump_reg_loop_ripple's 0.15 V
NO_LEAST = 0.0        # fails pump_reg_loop_least
NO_CURRENT = 99.99    # PUMP_ON never high after T1


def trip_levels(waves, vdd):
    """The tap's level at CMP's first rise before T1 and at its next fall; None for one not found."""
    time = waves["time"]
    before = time < T1
    if not before.any() or before.all():
        sys.exit(f"reg_loop.py: the run does not span T1 = {T1 * 1e6:g} us")
    edges, rising, _ = crossings(time[before], waves["v(xreg.cmp)"][before], vdd / 2)
    if not rising.any():
        return None, None
    rise = edges[rising][0]
    falls = edges[~rising & (edges > rise)]
    tap = waves["v(xreg.tap)"][before]
    upper = np.interp(rise, time[before], tap)
    lower = np.interp(falls[0], time[before], tap) if len(falls) else None
    return upper, lower


def first_within(times, start, end=math.inf):
    chosen = times[(times > start) & (times < end)]
    return chosen[0] if len(chosen) else None


def bursts(waves, vdd, upper, lower):
    """The figures of each whole burst after T1 in turn, up to BURSTS of them."""
    time, vpp, tap = waves["time"], waves["v(vpp)"], waves["v(xreg.tap)"]
    after = time >= T1
    passes, up, _ = crossings(time[after], tap[after], upper)
    lows, low_up, _ = crossings(time[after], tap[after], lower)
    ups, downs = passes[up], lows[~low_up]
    edges, rising, _ = crossings(time[after], waves["v(pump_on)"][after], vdd / 2)
    rises, falls = edges[rising], edges[~rising]
    plates = np.sort(np.concatenate([crossings(time, waves[name], vdd / 2)[0] for name in ("v(clk1)", "v(clk2)")]))

    found = []
    start = rises[0] if len(rises) else None
    cross = None if start is None else first_within(ups, start)
    while len(found) < BURSTS and cross is not None:
        down = first_within(downs, cross)
        following = None if down is None else first_within(rises, down)
        following_cross = None if following is None else first_within(ups, following)
        stop = None if following is None else first_within(falls, cross, following)
        first_edge = None if following_cross is None else first_within(plates, following, following_cross)
        if stop is None or first_edge is None:
            break

        after_cross = plates[(plates > cross) & (plates < following)]
        end = max(stop, after_cross[-1]) if len(after_cross) else stop
        span = (time >= cross) & (time <= following_cross)
        top = np.flatnonzero(span)[np.argmax(vpp[span])]
        least = vpp[top:][time[top:] <= following_cross].min()
        last_down = downs[(downs > time[top]) & (downs < following)]
        last_down = last_down[-1] if len(last_down) else down
        found.append({"edges": len(after_cross), "delay": end - cross,
                      "vpp_cross": np.interp(cross, time, vpp), "peak": vpp[top], "pp": vpp[top] - least,
                      "least": vpp[span].min(), "start_delay": first_edge - last_down,
                      "droop": np.interp(last_down, time, vpp) - np.interp(first_edge, time, vpp),
                      "pump_on_edges": int(((edges >= start) & (edges < following)).sum())})
        start, cross = following, following_cross
    return found


def mean_current(time, current, chosen):
    """The mean of -current (a source's current into its positive node) over the samples chosen, by
    the trapezoid rule on each piece; None when nothing is chosen."""
    width = np.diff(time)
    both = chosen[1:] & chosen[:-1]
    spent = width[both].sum()
    if spent <= 0:
        return None
    charge = (0.5 * (current[1:] + current[:-1]) * width)[both].sum()
    return -charge / spent


def currents(waves, vdd):
    time = waves["time"]
    static = (time >= STATIC[0]) & (time <= STATIC[1])
    running = (time >= T1) & (waves["v(pump_on)"] > vdd / 2)
    for name, source in (("join", "i(vjoin)"), ("clocks", "i(vclk)")):
        for kind, chosen in (("static", static), ("running", running)):
            value = mean_current(time, waves[source], chosen)
            print(f"{name}_{kind}_ua = {NO_CURRENT if value is None else value * 1e6:.4f}")


def main():
    waves, vdd = load("reg_loop.py", "reg_loop.txt", COLUMNS)
    upper, lower = trip_levels(waves, vdd)
    found = [] if upper is None or lower is None else bursts(waves, vdd, upper, lower)
    after = waves["time"] >= T1

    print(f"bursts = {len(found)}")
    if len(found) < BURSTS:
        print(f"edges_after_trip = {NO_EDGE}")
        print(f"loop_delay_ns = {(waves['time'][-1] - T1) * 1e9:.3f}")
        print(f"burst_pp_v = {NO_RIPPLE:.2f}")
        print(f"vpp_peak_v = {waves['v(vpp)'][after].max():.5f}")
        print(f"vpp_least_v = {NO_LEAST:.1f}")
    else:
        print(f"edges_after_trip = {max(burst['edges'] for burst in found)}")
        print(f"loop_delay_ns = {max(burst['delay'] for burst in found) * 1e9:.3f}")
        print(f"burst_pp_v = {max(burst['pp'] for burst in found):.5f}")
        print(f"vpp_peak_v = {max(burst['peak'] for burst in found):.5f}")
        print(f"vpp_least_v = {min(burst['least'] for burst in found):.5f}")
        print(f"vpp_at_crossing_v = {max(burst['vpp_cross'] for burst in found):.5f}")

        # the burst of the largest ripple, for a hand sum of its edges, its crossing and the droop before the next
        worst = max(found, key=lambda burst: burst["pp"])
        print(f"pp_edges = {worst['edges'] + 1}")
        print(f"pp_start_delay_ns = {worst['start_delay'] * 1e9:.3f}")
        print(f"pp_start_droop_mv = {worst['droop'] * 1e3:.3f}")
        print(f"pp_vpp_at_crossing_v = {worst['vpp_cross']:.5f}")
        print(f"pp_pump_on_edges = {worst['pump_on_edges']}")
    if upper is not None:
        print(f"tap_trip_v = {upper:.5f}")
    if lower is not None:
        print(f"tap_trip_low_v = {lower:.5f}")
    currents(waves, vdd)


if __name__ == "__main__":
    main()
