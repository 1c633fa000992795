"""pump_capacity's figures: VPP under a steady load current, for the pump's capacity margin.

From SETTLE to the end of the run, VPP's least value and its mean are printed, with the share of that time
for which PUMP_ON is high; a share of 1 means that the pump never stopped and VPP sits where the pump's
current equals the load's.
"""

import numpy as np

from waves import load

COLUMNS = ["time", "v(vpp)", "v(xdut.pump_on)"]
SETTLE = 1e-6


def main():
    waves, vdd = load("pump_capacity.py", "pump_capacity.txt", COLUMNS)
    time, vpp = waves["time"], waves["v(vpp)"]
    chosen = time >= SETTLE
    span = time[chosen][-1] - time[chosen][0]
    running = np.trapezoid((waves["v(xdut.pump_on)"][chosen] > vdd / 2).astype(float), time[chosen]) / span
    print(f"vpp_min_v = {vpp[chosen].min():.5f}")
    print(f"vpp_mean_v = {np.trapezoid(vpp[chosen], time[chosen]) / span:.5f}")
    print(f"vpp_end_v = {vpp[-1]:.5f}")
    print(f"running_share = {running:.4f}")


if __name__ == "__main__":
    main()
