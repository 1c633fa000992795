"""reg_trip's trip points from PUMP_ON's edges on the slow ramp of VPP up and down.

A trip that does not come prints the ramp's end that it failed to reach, which fails its row: the upper
trip prints the top of the ramp, the lower trip its bottom, and the hysteresis the whole span.
"""

import sys

import numpy as np

from waves import crossings, load

COLUMNS = ["time", "v(vpp)", "v(pump_on)", "v(xdut.tap)"]


def trips(waves, vdd):
    """Upper and lower trip of VPP and of the tap, and the number of PUMP_ON edges; None for a trip not found."""
    time, vpp, pump_on, tap = (waves[name] for name in COLUMNS)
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


if __name__ == "__main__":
    main()
