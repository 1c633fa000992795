"""join's figures for pump_join: how many rises of P1 a burst runs before the second doubler joins, how
long after a stop the count clears, and whether Q2 stays still until the join and follows P2 after it.

The count is the rises of P1 from PUMP_ON's first rise to BOTH's first rise. The clear's delay runs from
PUMP_ON's fall at the end of the first burst to CLR's next rise. The short pulse's clears are CLR's
rises within the second burst, which a low pulse of 15 ns must not cause. Q2's held edges are its edges
from the first burst's start to BOTH's rise, and its joined edges those from BOTH's rise to the burst's end,
with Q2's median lag behind P2 over them. A BOTH that never rises prints a count of 0 and no joined edge,
and a CLR that never rises after the stop prints the whole stop as the delay.
"""

import sys

import numpy as np

from waves import crossings, load

COLUMNS = ["time", "v(pump_on)", "v(p1)", "v(p2)", "v(q2)", "v(xjoin.both)", "v(xjoin.clr)"]
STOP = (400e-9, 600e-9)         # the stop after the first burst, as in benches/join.sp
SECOND = (600e-9, 1000e-9)      # the second burst, with its short low pulse


def main():
    waves, vdd = load("join.py", "join.txt", COLUMNS)
    time = waves["time"]
    if time[-1] < SECOND[1]:
        sys.exit(f"join.py: the run ends at {time[-1] * 1e9:.1f} ns, before {SECOND[1] * 1e9:.0f} ns")

    def edges(name):
        found, rising, _ = crossings(time, waves[name], vdd / 2)
        return found, rising

    pump, pump_up = edges("v(pump_on)")
    p1, p1_up = edges("v(p1)")
    p2, _ = edges("v(p2)")
    q2, _ = edges("v(q2)")
    both, both_up = edges("v(xjoin.both)")
    clear, clear_up = edges("v(xjoin.clr)")

    starts = pump[pump_up]
    falls = pump[~pump_up & (pump > STOP[0] - 5e-9) & (pump < STOP[1])]
    if not len(starts) or not len(falls):
        sys.exit("join.py: PUMP_ON has no first burst and stop")
    start, fall = starts[0], falls[0]

    joined = both[both_up & (both > start) & (both < fall)]
    if len(joined):
        join = joined[0]
        count = int(((p1 > start) & (p1 <= join) & p1_up).sum())
        passed = q2[(q2 > join) & (q2 < fall)]
        lags = [edge - p2[p2 <= edge][-1] for edge in passed if (p2 <= edge).any()]
        print(f"count = {count}")
        print(f"joined_edges = {len(passed)}")
        if lags:
            print(f"q2_lag_ns = {np.median(lags) * 1e9:.3f}")
    else:
        join = fall
        print("count = 0")
        print("joined_edges = 0")
    print(f"held_edges = {int(((q2 > start) & (q2 < join)).sum())}")

    cleared = clear[clear_up & (clear > fall) & (clear < STOP[1])]
    delay = cleared[0] - fall if len(cleared) else STOP[1] - fall
    print(f"clear_delay_ns = {delay * 1e9:.3f}")
    print(f"short_pulse_clears = {int((clear_up & (clear > SECOND[0] + 20e-9) & (clear < SECOND[1])).sum())}")


if __name__ == "__main__":
    main()
