"""reg_static's trips from PUMP_ON's edges while VPP follows it: the fast approach ends at the first fall, the
lower trip is the rise after it and the upper trip the fall after that, both on the 0.1 mV/us ramp.

When PUMP_ON starts low, or a trip does not come, the hysteresis prints 0, which fails its row, beside the
trips that were found.
"""

import numpy as np

from waves import crossings, load

COLUMNS = ["time", "v(vpp)", "v(pump_on)"]


def trips(waves, vdd):
    """Lower and upper trip of VPP on the slow ramp, each None when missing, and the number of PUMP_ON edges."""
    time, vpp, pump_on = (waves[name] for name in COLUMNS)
    if pump_on[0] < vdd / 2:
        return None, None, 0
    edges = crossings(time, pump_on, vdd / 2)[0]
    lower = upper = None
    if len(edges) > 1:
        lower = float(np.interp(edges[1], time, vpp))
    if len(edges) > 2:
        upper = float(np.interp(edges[2], time, vpp))
    return lower, upper, len(edges)


def main():
    waves, vdd = load("reg_static.py", "reg_static.txt", COLUMNS)
    lower, upper, edges = trips(waves, vdd)
    if lower is not None:
        print(f"trip_low_v = {lower:.5f}")
    if upper is not None:
        print(f"trip_high_v = {upper:.5f}")
    print(f"hysteresis_v = {upper - lower if upper is not None else 0:.5f}")
    print(f"pump_on_edges = {edges}")


if __name__ == "__main__":
    main()
