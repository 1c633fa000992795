"""reg_trip's trip points from PUMP_ON's edges on the slow ramp of VPP up and down, and the comparator's
delay on the fast ramp that follows.

A trip that does not come prints the ramp's end that it failed to reach, which fails its row: the upper
trip prints the top of the ramp, the lower trip its bottom, and the hysteresis the whole span. The delay
runs from the tap's pass through its level at the upper trip to CMP's rise through half the supply; with
either missing it prints the whole fast window.
"""

import sys

import numpy as np

from waves import crossings, load

COLUMNS = ["time", "v(vpp)", "v(pump_on)", "v(xdut.tap)", "v(xdut.cmp)", "v(xdut.xa)"]
SLOW_END = 173e-6     # the slow ramp's end in benches/reg_trip.sp
FAST = (177e-6, 177.4e-6)
SLOPE_SPAN = 5e-9


def trips(waves, vdd):
    """Upper and lower trip of VPP and of the tap, and the number of PUMP_ON edges; None for a trip not found."""
    slow = waves["time"] < SLOW_END
    time, vpp, pump_on, tap = (waves[name][slow] for name in COLUMNS[:4])
    top = int(np.argmax(vpp))
    if top == 0 or top == len(vpp) - 1:
        sys.exit("reg_trip.py: v(vpp) does not rise and then fall")
    edges, rising, _ = crossings(time, pump_on, vdd / 2)
    found = {"upper": None, "lower": None}
    high_at_start = pump_on[0] > vdd / 2
    low_at_top = pump_on[top] < vdd / 2
    if high_at_start and low_at_top:
        falls = edges[~rising & (edges < time[top])]
        rises = edges[rising & (edges > time[top])]
        if len(falls):
            found["upper"] = falls[0]
        if len(rises):
            found["lower"] = rises[0]
    return {key: None if when is None else (np.interp(when, time, vpp), np.interp(when, time, tap))
            for key, when in found.items()}, len(edges), (vpp.min(), vpp.max())


def delay(waves, vdd, level):
    """Delay from the tap's pass through level to CMP's rise, the tap's slope there, and XA's fall over it."""
    time = waves["time"]
    window = (time >= FAST[0]) & (time <= FAST[1])
    if not window.any() or time[-1] < FAST[1]:
        sys.exit("reg_trip.py: the run does not hold the fast ramp")
    time, tap, cmp, xa = (waves[name][window] for name in ("time", "v(xdut.tap)", "v(xdut.cmp)", "v(xdut.xa)"))
    passes, up, _ = crossings(time, tap, level)
    if not up.any():
        return None
    start = passes[up][0]
    rises, rising, _ = crossings(time, cmp, vdd / 2)
    after = rises[rising & (rises > start)]
    if not len(after):
        return None
    slope = (np.interp(start + SLOPE_SPAN, time, tap) - np.interp(start - SLOPE_SPAN, time, tap)) / (2 * SLOPE_SPAN)
    swing = np.interp(start, time, xa) - np.interp(after[0], time, xa)
    return after[0] - start, slope, swing


def main():
    waves, vdd = load("reg_trip.py", "reg_trip.txt", COLUMNS)
    found, edges, (bottom, top) = trips(waves, vdd)
    upper, lower = found["upper"], found["lower"]
    print(f"trip_high_v = {upper[0] if upper else top:.5f}")
    print(f"trip_low_v = {lower[0] if lower else bottom:.5f}")
    print(f"hysteresis_v = {upper[0] - lower[0] if upper and lower else top - bottom:.5f}")
    if upper and lower:
        print(f"tap_high_v = {upper[1]:.5f}")
        print(f"tap_low_v = {lower[1]:.5f}")
    print(f"pump_on_edges = {edges}")
    fast = delay(waves, vdd, upper[1]) if upper else None
    print(f"cmp_delay_ns = {(fast[0] if fast else FAST[1] - FAST[0]) * 1e9:.3f}")
    if fast:
        print(f"tap_slope_mv_ns = {fast[1] * 1e-6:.4f}")
        print(f"xa_swing_mv = {fast[2] * 1e3:.2f}")


if __name__ == "__main__":
    main()
