"""reg_loop's delay and edge count from the tap's crossing of the upper trip to the oscillator's stop.

Before T1 the oscillator is off and a source ramps VPP slowly: the tap's level where CMP rises is the
upper trip. After T1 the pump drives VPP up, and the crossing is the first time that the tap passes that
level. The edges counted are the plate edges (either way, on CLK1 and CLK2, so one for each charge packet)
after the crossing, and the delay runs from the crossing to the later of PUMP_ON's fall and the last edge.
A trip, crossing or stop that does not come prints failing values: 99 edges, and the whole run after T1
as the delay.
"""

import sys

import numpy as np

from waves import crossings, load

COLUMNS = ["time", "v(vpp)", "v(xreg.tap)", "v(xreg.cmp)", "v(pump_on)", "v(clk1)", "v(clk2)"]
T1 = 7.5e-6           # t1 in benches/reg_loop.sp
NO_EDGE = 99


def loop(waves, vdd):
    """(trip level at the tap, crossing time, edges after it, delay) with None where a step is missing."""
    time = waves["time"]
    tap, cmp, pump_on = waves["v(xreg.tap)"], waves["v(xreg.cmp)"], waves["v(pump_on)"]
    before = time < T1
    if not before.any() or before.all():
        sys.exit(f"reg_loop.py: the run does not span T1 = {T1 * 1e6:g} us")
    edges, rising, _ = crossings(time[before], cmp[before], vdd / 2)
    if not rising.any():
        return None, None, None, None
    level = np.interp(edges[rising][0], time[before], tap[before])

    after = ~before
    passes, up, _ = crossings(time[after], tap[after], level)
    if not up.any():
        return level, None, None, None
    cross = passes[up][0]
    plates = np.concatenate([crossings(time, waves[name], vdd / 2)[0] for name in ("v(clk1)", "v(clk2)")])
    later = np.sort(plates[plates > cross])
    falls = crossings(time, pump_on, vdd / 2)
    stop = falls[0][~falls[1] & (falls[0] > cross)]
    if not len(stop):
        return level, cross, len(later), None
    end = max(stop[0], later[-1]) if len(later) else stop[0]
    return level, cross, len(later), end - cross


def main():
    waves, vdd = load("reg_loop.py", "reg_loop.txt", COLUMNS)
    level, cross, edges, delay = loop(waves, vdd)
    run_after = waves["time"][-1] - T1
    print(f"edges_after_trip = {NO_EDGE if edges is None or delay is None else edges}")
    print(f"loop_delay_ns = {(run_after if delay is None else delay) * 1e9:.3f}")
    if level is not None:
        print(f"tap_trip_v = {level:.5f}")
    if cross is not None:
        print(f"vpp_at_crossing_v = {np.interp(cross, waves['time'], waves['v(vpp)']):.5f}")
        print(f"vpp_peak_v = {waves['v(vpp)'][waves['time'] > cross].max():.5f}")


if __name__ == "__main__":
    main()
