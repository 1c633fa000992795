"""pump_start's figures: the start-up time of VPP into its window and the output wells' forward bias.

The start-up time runs from VDD's first rise through VDD_START to VPP's last entry into the window, after
which VPP stays inside it to the end of the run. The window's edges count as inside. A VPP that ends the
run outside the window, or a VDD that never reaches VDD_START, gives a start-up time that fails the row:
the run from VDD's crossing to its end, or the whole run. A VPP already inside the window when VDD crosses
gives 0. The bursts are PUMP_ON's rises after VPP's first entry.
"""

import numpy as np

from waves import crossings, load

COLUMNS = ["time", "v(vdd)", "v(vpp)", "v(fwd)", "v(xdut.pump_on)"]
VDD_START = 3.0
VPP_LOW = 4.8
VPP_HIGH = 5.4

# a ramp that ends at exactly 3.0 V, as at the 3.0 V corners, never passes 3.0 V itself
VDD_TOLERANCE = 1e-3


def supply_start(time, vdd):
    """The time at which VDD first reaches VDD_START, or None."""
    level = VDD_START - VDD_TOLERANCE
    if vdd[0] >= level:
        return time[0]
    edges, rising, _ = crossings(time, vdd, level)
    return edges[rising][0] if rising.any() else None


def entries(time, vpp):
    """The times at which VPP passes into the window from either side."""
    inside = (vpp >= VPP_LOW) & (vpp <= VPP_HIGH)
    found = []
    for index in np.flatnonzero(~inside[:-1] & inside[1:]):
        edge = VPP_LOW if vpp[index] < VPP_LOW else VPP_HIGH
        fraction = (edge - vpp[index]) / (vpp[index + 1] - vpp[index])
        found.append(time[index] + fraction * (time[index + 1] - time[index]))
    if inside[0]:
        found.insert(0, time[0])
    return found, inside[-1]


def main():
    waves, vdd = load("pump_start.py", "pump_start.txt", COLUMNS)
    time, vpp = waves["time"], waves["v(vpp)"]
    start = supply_start(time, waves["v(vdd)"])
    found, ends_inside = entries(time, vpp)

    if start is None:
        startup = time[-1] - time[0]
    elif not found or not ends_inside:
        startup = time[-1] - start
    else:
        startup = max(0.0, found[-1] - start)
    enter = found[-1] if found and ends_inside else time[-1]

    bursts = 0
    if found:
        edges, rising, _ = crossings(time, waves["v(xdut.pump_on)"], vdd / 2)
        bursts = int(np.count_nonzero(edges[rising] > found[0]))

    print(f"startup_us = {startup * 1e6:.4f}")
    print(f"enter_us = {enter * 1e6:.4f}")
    print(f"fwd_bias_start_v = {waves['v(fwd)'].max():.4f}")
    print(f"vpp_peak_v = {vpp.max():.5f}")
    print(f"vpp_end_v = {vpp[-1]:.5f}")
    print(f"bursts = {bursts}")


if __name__ == "__main__":
    main()
