"""pump_idle's figures: the mean supply current of vpp_pump over one whole regulation cycle, no word line
toggling.

The cycle runs from PUMP_ON's second rise to its third, each where VPP has drooped to the lower trip under
the pump's own load (benches/pump_idle.sp); the first burst, which starts on the bench's faster ramp, is
left out. idd_ua is the mean current out of VDD's source over the cycle, by the trapezoid rule. Its parts
are printed as well: the burst, from the cycle's first rise to PUMP_ON's fall; quiet_ua, the mean over the middle third of the
stretch from that fall to the next rise, with the pump stopped and the comparator away from its trips;
tail_pc, the charge drawn in the TAIL after the fall, while the last edges and pump_join's clear finish;
VPP at both rises and its peak; and the droop's rate over the middle third. A run with fewer than three
rises, no fall between the last two, or a next start within the TAIL after that fall prints FAIL_UA,
which fails the stretch row idle_current, and the whole run as the cycle.
"""

import numpy as np

from waves import crossings, load

COLUMNS = ["time", "v(vpp)", "v(xdut.pump_on)", "v(xdut.clk1)", "v(xdut.clk2)", "i(vdd)"]
FAIL_UA = 999.0
TAIL = 150e-9


def mean(time, value, start, end):
    """The mean of value from start to end by the trapezoid rule, the ends interpolated."""
    inside = (time > start) & (time < end)
    points = np.concatenate([[start], time[inside], [end]])
    values = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
    return np.trapezoid(values, points) / (end - start)


def cycle(waves, vdd):
    """The cycle's figures by name, or None when the run holds no whole cycle."""
    time, vpp, current = waves["time"], waves["v(vpp)"], waves["i(vdd)"]
    edges, rising, _ = crossings(time, waves["v(xdut.pump_on)"], vdd / 2)
    rises, falls = edges[rising], edges[~rising]
    if len(rises) < 3:
        return None
    start, end = rises[1], rises[2]
    stops = falls[(falls > start) & (falls < end)]
    if not len(stops):
        return None
    stop = stops[0]
    if stop + TAIL > end:
        return None
    quiet_start, quiet_end = stop + (end - stop) / 3, stop + 2 * (end - stop) / 3
    plates = np.concatenate([crossings(time, waves[name], vdd / 2)[0] for name in ("v(xdut.clk1)", "v(xdut.clk2)")])
    span = (time >= start) & (time <= end)
    return {
        "idd_ua": -mean(time, current, start, end) * 1e6,
        "quiet_ua": -mean(time, current, quiet_start, quiet_end) * 1e6,
        "tail_pc": -mean(time, current, stop, stop + TAIL) * TAIL * 1e12,
        "cycle_us": (end - start) * 1e6,
        "burst_ns": (stop - start) * 1e9,
        "burst_edges": int(((plates > start) & (plates < end)).sum()),
        "vpp_start_v": float(np.interp(start, time, vpp)),
        "vpp_end_v": float(np.interp(end, time, vpp)),
        "vpp_peak_v": float(vpp[span].max()),
        "droop_mv_us": (np.interp(quiet_start, time, vpp) - np.interp(quiet_end, time, vpp))
                       / (quiet_end - quiet_start) * 1e-3,
    }


def main():
    waves, vdd = load("pump_idle.py", "pump_idle.txt", COLUMNS)
    found = cycle(waves, vdd)
    if found is None:
        print(f"idd_ua = {FAIL_UA:.1f}")
        print(f"cycle_us = {(waves['time'][-1] - waves['time'][0]) * 1e6:.4f}")
        return
    print(f"idd_ua = {found['idd_ua']:.3f}")
    print(f"quiet_ua = {found['quiet_ua']:.3f}")
    print(f"cycle_us = {found['cycle_us']:.4f}")
    print(f"burst_ns = {found['burst_ns']:.2f}")
    print(f"burst_edges = {found['burst_edges']}")
    print(f"tail_pc = {found['tail_pc']:.3f}")
    print(f"vpp_start_v = {found['vpp_start_v']:.5f}")
    print(f"vpp_end_v = {found['vpp_end_v']:.5f}")
    print(f"vpp_peak_v = {found['vpp_peak_v']:.5f}")
    print(f"droop_mv_us = {found['droop_mv_us']:.3f}")


if __name__ == "__main__":
    main()
