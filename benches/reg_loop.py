"""reg_loop's figures for the regulation bursts of the pump under a word-line load.

Before T1 the oscillator is off and a source ramps VPP slowly: the tap's level where CMP rises is the
upper trip, and where it falls on the way back down the lower trip. After T1 each rise of PUMP_ON starts
a burst, the first at EN's rise. A burst's crossing is the tap's first upward pass through the upper
level after its start. Its edges are the plate edges (either way, on CLK1 and CLK2) after the crossing
and before the next start, and its delay runs from the crossing to the later of PUMP_ON's fall and its
last edge. Its peak is VPP's largest value up to the next crossing and its ripple that peak less the
least VPP after it, up to the next crossing. Its start delay runs from the tap's last downward pass
through the lower level before the next start to the next burst's first plate edge.

A burst is whole when the next burst's crossing exists, and the figures are the worst over the first
BURSTS whole bursts. A burst without the pass through the lower level, or whose next burst has no plate
edge before its crossing, ends the count. A missing trip level, crossing or stop, or fewer whole bursts, prints failing
values: 99 edges, the whole run after T1 as the delay, a ripple of 9.99 V, and VPP's largest value
after T1 as the peak.
"""

import math
import sys

import numpy as np

from waves import crossings, load

COLUMNS = ["time", "v(vpp)", "v(xreg.tap)", "v(xreg.cmp)", "v(pump_on)", "v(clk1)", "v(clk2)"]
T1 = 13e-6            # t1 in benches/reg_loop.sp
BURSTS = 4
NO_EDGE = 99
NO_RIPPLE = 9.99      # fails pump_reg_loop_ripple's 0.15 V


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


def first_within(times, start, end):
    chosen = times[(times > start) & (times < end)]
    return chosen[0] if len(chosen) else None


def bursts(waves, vdd, upper, lower):
    """The figures of each whole burst after T1 in turn, up to BURSTS of them."""
    time, vpp, tap = waves["time"], waves["v(vpp)"], waves["v(xreg.tap)"]
    after = time >= T1
    passes, up, _ = crossings(time[after], tap[after], upper)
    lows, low_up, _ = crossings(time[after], tap[after], lower)
    edges, rising, _ = crossings(time[after], waves["v(pump_on)"][after], vdd / 2)
    plates = np.sort(np.concatenate([crossings(time, waves[name], vdd / 2)[0] for name in ("v(clk1)", "v(clk2)")]))
    starts = list(edges[rising]) + [math.inf]

    # a crossing must come before the next start, or the burst has none
    cross = [first_within(passes[up], start, end) for start, end in zip(starts, starts[1:])]

    found = []
    for k in range(len(starts) - 2):
        if len(found) == BURSTS or cross[k] is None or cross[k + 1] is None:
            break
        following = starts[k + 1]
        stop = first_within(edges[~rising], cross[k], following)
        if stop is None:
            break
        after_cross = plates[(plates > cross[k]) & (plates < following)]
        end = max(stop, after_cross[-1]) if len(after_cross) else stop

        span = (time >= cross[k]) & (time <= cross[k + 1])
        top = np.flatnonzero(span)[np.argmax(vpp[span])]
        least = vpp[top:][time[top:] <= cross[k + 1]].min()

        downs = lows[~low_up & (lows > time[top]) & (lows < following)]
        first_edge = first_within(plates, following, cross[k + 1])
        if not len(downs) or first_edge is None:
            break
        found.append({"edges": len(after_cross), "delay": end - cross[k],
                      "vpp_cross": np.interp(cross[k], time, vpp), "peak": vpp[top], "pp": vpp[top] - least,
                      "start_delay": first_edge - downs[-1],
                      "droop": np.interp(downs[-1], time, vpp) - np.interp(first_edge, time, vpp)})
    return found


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
    else:
        print(f"edges_after_trip = {max(burst['edges'] for burst in found)}")
        print(f"loop_delay_ns = {max(burst['delay'] for burst in found) * 1e9:.3f}")
        print(f"burst_pp_v = {max(burst['pp'] for burst in found):.5f}")
        print(f"vpp_peak_v = {max(burst['peak'] for burst in found):.5f}")
        print(f"vpp_at_crossing_v = {max(burst['vpp_cross'] for burst in found):.5f}")

        # the burst of the largest ripple, for a hand sum of its edges, its crossing and the droop before the next
        worst = max(found, key=lambda burst: burst["pp"])
        print(f"pp_edges = {worst['edges'] + 1}")
        print(f"pp_start_delay_ns = {worst['start_delay'] * 1e9:.3f}")
        print(f"pp_start_droop_mv = {worst['droop'] * 1e3:.3f}")
        print(f"pp_vpp_at_crossing_v = {worst['vpp_cross']:.5f}")
    if upper is not None:
        print(f"tap_trip_v = {upper:.5f}")
    if lower is not None:
        print(f"tap_trip_low_v = {lower:.5f}")


if __name__ == "__main__":
    main()
