"""osc_cross's lowest value of the higher bottom plate of either doubler, over the crossings of steady
running from START, as a fraction of the supply. A pair that crosses fewer than CROSSINGS times after
START stops the script."""

import sys

from osc import pair_low
from waves import crossings, load

PLATES = ["v(clk1)", "v(clkb1)", "v(clk2)", "v(clkb2)"]
COLUMNS = ["time"] + PLATES
START = 60e-9         # two periods after PUMP_ON rises, at the slowest corner
CROSSINGS = 4


def main():
    waves, vdd = load("osc_cross.py", "osc_cross.txt", COLUMNS)
    window = waves["time"] > START
    lows = []
    for first, second in (("v(clk1)", "v(clkb1)"), ("v(clk2)", "v(clkb2)")):
        found = len(crossings(waves["time"][window], waves[first][window] - waves[second][window], 0)[0])
        if found < CROSSINGS:
            sys.exit(f"osc_cross.py: {first} and {second} cross {found} times after {START * 1e9:g} ns, "
                     f"at least {CROSSINGS} are needed")
        lows.append(pair_low(waves[first][window], waves[second][window]))
    print(f"plate_high_min_frac = {min(lows) / vdd:.4f}")
    print(f"plate_high_min_frac_1 = {lows[0] / vdd:.4f}")
    print(f"plate_high_min_frac_2 = {lows[1] / vdd:.4f}")


if __name__ == "__main__":
    main()
