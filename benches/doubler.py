"""The dip of the released pump's VPP at its bottom-plate edges, from the doubler deck's waveforms.

At each rising plate edge after the release, the dip is the highest VPP in the 1.5 ns before the edge less
the lowest in the 1.5 ns on either side of it, with the load's fall over those 3 ns taken off. It is the
charge that the output pFETs return from VPP while the two plates of a doubler cross.
"""

import sys

import numpy as np

from waves import crossings, load

PLATES = ["v(ca1)", "v(cab1)", "v(ca2)", "v(cab2)"]
COLUMNS = ["time", "v(vppa)"] + PLATES
RELEASE = 402e-9      # trel in benches/doubler.sp
SETTLE = 5e-9         # the clamp's release itself moves VPP
WINDOW = 1.5e-9
LOAD = 4e-6           # iload and cout in benches/doubler.sp
COUT = 16e-12


def dips(time, vpp, plate_waves, vdd):
    """Dip at each rising plate edge after the release, in V."""
    found = []
    for wave in plate_waves:
        edges, rising, _ = crossings(time, wave, vdd / 2)
        for edge in edges[rising]:
            if edge < RELEASE + SETTLE + WINDOW or edge > time[-1] - WINDOW:
                continue
            before = (time >= edge - WINDOW) & (time <= edge)
            around = (time >= edge - WINDOW) & (time <= edge + WINDOW)
            if before.sum() < 2:
                sys.exit(f"doubler.py: fewer than two samples in the {WINDOW * 1e9:g} ns before the edge at "
                         f"{edge * 1e9:.2f} ns")
            found.append(vpp[before].max() - vpp[around].min() - LOAD * 2 * WINDOW / COUT)
    return found


def main():
    waves, vdd = load("doubler.py", "doubler.txt", COLUMNS)
    found = dips(waves["time"], waves["v(vppa)"], [waves[name] for name in PLATES], vdd)
    if len(found) < 4:
        sys.exit(f"doubler.py: {len(found)} plate edges after the release, at least 4 are needed")
    print(f"edge_dip_mv = {max(found) * 1e3:.3f}")
    print(f"edges_released = {len(found)}")


if __name__ == "__main__":
    main()
