import math
import sys

import numpy as np

from waves import crossings, load

PLATES = ["v(clk1)", "v(clkb1)", "v(clk2)", "v(clkb2)"]
PHASES = ["v(p1)", "v(p2)", "v(p1b)", "v(p2b)"]
COLUMNS = ["time", "v(pump_on)"] + PLATES + PHASES
SETTLE = 20e-9


def pair_low(first, second):
    """Lowest value of max(first, second), taking in the points where the two cross."""
    difference = first - second
    index = np.flatnonzero(np.sign(difference[1:]) != np.sign(difference[:-1]))
    fraction = difference[index] / (difference[index] - difference[index + 1])
    cross = first[index] + fraction * (first[index + 1] - first[index])
    return min(np.maximum(first, second).min(), cross.min(initial=math.inf))


def phases(time, waves, vdd, start, stop):
    """Delay of the rise of P2, P1B and P2B after each rise of P1 in the first run, in degrees of P1's period."""
    window = (time > start + SETTLE) & (time < stop)
    edges, rising, _ = crossings(time[window], waves["v(p1)"][window], vdd / 2)
    starts = edges[rising]
    if len(starts) < 3:
        sys.exit(f"osc.py: v(p1) rises {len(starts)} times in the first run, at least 3 are needed")
    period = np.median(np.diff(starts))
    found = {}
    for name in PHASES[1:]:
        edges, rising, _ = crossings(time[window], waves[name][window], vdd / 2)
        rises = edges[rising]
        delays = [rises[rises > rise][0] - rise for rise in starts[:-1] if (rises > rise).any()]
        if not delays:
            sys.exit(f"osc.py: {name} does not rise after v(p1) in the first run")
        found[name] = 360 * np.median(delays) / period
    return found


def runts(time, value, vdd):
    edges, rising, index = crossings(time, value, vdd / 2)
    widths = np.diff(edges)
    count = 0
    for pulse, width in enumerate(widths):
        span = value[index[pulse] + 1 : index[pulse + 1] + 1]
        shallow = span.max() < 0.9 * vdd if rising[pulse] else span.min() > 0.1 * vdd
        if shallow or width < np.median(widths) / 4:
            count += 1
    return count


def main():
    waves, vdd = load("osc.py", "osc.txt", COLUMNS)
    time = waves["time"]

    # stops and restarts
    edges, rising, _ = crossings(time, waves["v(pump_on)"], vdd / 2)
    falls = edges[~rising]
    rises = edges[rising]
    if len(falls) < 2:
        sys.exit(f"osc.py: pump_on falls {len(falls)} times, at least 2 are needed")

    plate_edges = {}
    for name in PLATES:
        plate_edges[name] = crossings(time, waves[name], vdd / 2)[0]
        if len(plate_edges[name]) == 0:
            sys.exit(f"osc.py: {name} never crosses vdd/2")

    # edges after each stop, true plates only
    counted = np.sort(np.concatenate([plate_edges["v(clk1)"], plate_edges["v(clk2)"]]))
    most = 0
    delay = 0.0
    for fall in falls:
        later = rises[rises > fall]
        until = later[0] if len(later) else math.inf
        after = counted[(counted > fall) & (counted < until)]
        most = max(most, len(after))
        if len(after):
            delay = max(delay, after[-1] - fall)

    # never both low
    window = time > 5e-9
    margin = min(
        pair_low(waves["v(clk1)"][window], waves["v(clkb1)"][window]),
        pair_low(waves["v(clk2)"][window], waves["v(clkb2)"][window]),
    )

    # quadrature over the first run
    first = rises[rises < falls[0]]
    if len(first) == 0:
        sys.exit("osc.py: pump_on does not rise before its first fall")
    quadrature = phases(time, waves, vdd, first[-1], falls[0])

    print(f"plate_high_min_frac = {margin / vdd:.4f}")
    print(f"stops = {len(falls)}")
    print(f"edges_after_stop = {most}")
    print(f"stop_delay_ns = {delay * 1e9:.4f}")
    print(f"runts = {sum(runts(time, waves[name], vdd) for name in PLATES)}")
    for name in PHASES[1:]:
        print(f"phase_{name[2:-1]}_deg = {quadrature[name]:.2f}")


if __name__ == "__main__":
    main()
