"""wl_drive's word-line figures, from the waveforms of one wl_drivers on a VPP that steps from 4.8 V to 5.1 V
and 5.4 V between pulses.

Each WLEN pulse selects the row that A[2:0] gives at its rise, on the VPP of that moment, which must be one
of the three levels. The pulses on 4.8 V must select every row once, and they give the timing; each of
the other levels needs at least one pulse. A pulse's window runs from the end of the previous one (the
run's start for the first) to 1 ns before the next address change, or for the last pulse to 1 ns before
the time where the next change would come. Its charge is taken from 1 ns before WLEN's rise to the
window's end, over which VPP must stay within 1 mV. The idle current is the mean over the run's last
20 ns, on 5.4 V, which must start well after the last pulse, since the source current rings for a while
after a word line falls. The gate oxides are those of every device in the device lists of wl_drivers and
of the cells it instantiates, so the probes follow the cells.

An edge of the selected word line that does not come within its window prints failing values: the run's
length for a delay or a transition time. The levels at 8 ns and 20 ns are read as they are, so a line that
never rises reads 0 V there.
"""

import os
import re
import sys
from pathlib import Path

import numpy as np

from posboost import devices
from waves import crossings, load

ROOT = Path(__file__).resolve().parents[1]

SCRIPT = "wl_drive.py"
FILE = "wl_drive.txt"
CELLS = ROOT / "cells"
BLOCK = "wl_drivers"
INSTANCE = "xdrv"
SOURCE = "i(vvpp)"
# VPP's levels, each with the figure of its charge; the lowest gives the timing and the highest the idle current
CHARGES = {4.8: "charge_48_pc", 5.1: "charge_pc", 5.4: "charge_54_pc"}
RISE_LEVEL = 5.1
LEVEL_TOLERANCE = 5e-3
FLAT = 1e-3
ROW_END = 15e-9       # from WLEN's fall to the next address change in benches/wl_drive.sp
SETTLE = 55e-9        # from the last WLEN fall to the idle window
IDLE = 20e-9
MARGIN = 1e-9
SAMPLES = (8e-9, 20e-9)


def terminals(cell, path, outer):
    """(device, gate, drain, source, body) probes of every device of cell and of its instances, inside path.

    outer gives the probe of each of the cell's ports.
    """
    folder = CELLS / cell
    _, listed, _, _ = devices.load(folder)

    def probe(net):
        return outer.get(net, f"v({path}.{net.lower()})")

    found = [(f"{path}.{device.name.lower()}", probe(device.gate), probe(device.drain), probe(device.source),
              probe(device.body)) for device in listed]
    for instance in devices.instances(folder):
        ports = devices.load(CELLS / instance.cell)[0]
        inner = {port: probe(net) for port, net in zip(ports, instance.nets)}
        found += terminals(instance.cell, f"{path}.{instance.name.lower()}", inner)
    return found


def flat(probe):
    """The probe as an extracted cell names it: v(xlo.x3.outb) is v(xlo.x3_outb)."""
    top, dot, rest = probe[2:-1].partition(".")
    return f"v({top}.{rest.replace('.', '_')})" if dot else probe


def spelling(names):
    """Each name as the file's first line spells it; a name that it lacks in both forms is kept as it is."""
    folder = os.environ.get("SIGNOFF_DIR")
    try:
        with open(Path(folder) / FILE) as stream:
            header = set(stream.readline().split())
    except (TypeError, OSError, ValueError):
        return {name: name for name in names}
    return {name: flat(name) if name not in header and flat(name) in header else name for name in names}


def read():
    ports = devices.load(CELLS / BLOCK)[0]
    address = sorted((port for port in ports if re.fullmatch(r"A\d+", port)), key=lambda port: int(port[1:]))
    lines = sorted((port for port in ports if re.fullmatch(r"WL\d+", port)), key=lambda port: int(port[2:]))
    oxides = terminals(BLOCK, INSTANCE, {port: f"v({port.lower()})" for port in ports})
    names = ["time", "v(wlen)", "v(vpp)", SOURCE] + [f"v({port.lower()})" for port in address]
    names += [f"v({line.lower()})" for line in lines]
    names += [probe for device in oxides for probe in device[1:]]
    names = list(dict.fromkeys(names))
    spelled = spelling(names)
    waves, vdd = load(SCRIPT, FILE, list(dict.fromkeys(spelled.values())))
    return {name: waves[spelled[name]] for name in names}, vdd, address, lines, oxides


def level(vpp):
    """The level of CHARGES that vpp is, or None."""
    near = [value for value in CHARGES if abs(vpp - value) <= LEVEL_TOLERANCE]
    return near[0] if near else None


def pulses(waves, vdd, address, rows):
    """(row, VPP level, rise, fall, window start, window end) of each WLEN pulse."""
    time, vpp = waves["time"], waves["v(vpp)"]
    edges, rising, _ = crossings(time, waves["v(wlen)"], vdd / 2)
    rises, falls = edges[rising], edges[~rising]
    if not len(rises) or len(falls) != len(rises) or not (falls > rises).all() or not (rises[1:] > falls[:-1]).all():
        sys.exit(f"{SCRIPT}: WLEN must pulse from low; it rises {len(rises)} and falls {len(falls)} times")
    changes = np.sort(np.concatenate([crossings(time, waves[f"v({port.lower()})"], vdd / 2)[0] for port in address]))
    selected = [sum(int(np.interp(rise, time, waves[f"v({port.lower()})"]) > vdd / 2) << bit
                    for bit, port in enumerate(address)) for rise in rises]
    levels = [level(float(np.interp(rise, time, vpp))) for rise in rises]
    if None in levels:
        rise = rises[levels.index(None)]
        sys.exit(f"{SCRIPT}: VPP is {np.interp(rise, time, vpp):.4f} V at WLEN's rise at {rise * 1e9:.1f} ns, "
                 f"not one of {', '.join(f'{value:g}' for value in CHARGES)} V")
    lowest = min(CHARGES)
    timed = sorted(row for row, value in zip(selected, levels) if value == lowest)
    if timed != list(range(rows)):
        sys.exit(f"{SCRIPT}: the pulses on {lowest:g} V select rows {timed}, and each of the {rows} rows must be "
                 "selected once")
    if missing := [value for value in CHARGES if value not in levels]:
        sys.exit(f"{SCRIPT}: no pulse on VPP of {', '.join(f'{value:g}' for value in missing)} V")
    if time[-1] - falls[-1] < SETTLE + IDLE - MARGIN:
        sys.exit(f"{SCRIPT}: the run ends {(time[-1] - falls[-1]) * 1e9:.1f} ns after the last WLEN fall, and the "
                 f"idle window needs {(SETTLE + IDLE) * 1e9:g} ns")

    found, start = [], time[0]
    for row, value, rise, fall in zip(selected, levels, rises, falls):
        after = changes[changes > fall]
        end = (after[0] if len(after) else fall + ROW_END) - MARGIN
        if not rise + SAMPLES[-1] < end:
            sys.exit(f"{SCRIPT}: the address changes {(end + MARGIN - rise) * 1e9:.1f} ns after WLEN's rise at "
                     f"{rise * 1e9:.1f} ns")
        inside = vpp[(time >= rise - MARGIN) & (time <= end)]
        if inside.max() - inside.min() > FLAT:
            sys.exit(f"{SCRIPT}: VPP moves by {(inside.max() - inside.min()) * 1e3:.1f} mV within the pulse at "
                     f"{rise * 1e9:.1f} ns")
        found.append((row, value, rise, fall, start, end))
        start = end
    return found


def first(time, value, level, after, before, rising):
    """The first time in (after, before) at which value passes level in that sense; None if it does not."""
    edges, up, _ = crossings(time, value, level)
    found = edges[(edges > after) & (edges < before) & (up == rising)]
    return found[0] if len(found) else None


def span(start, end, missing):
    return missing if start is None or end is None else end - start


def edges(time, line, vpp, rise, fall, end):
    """Delays and transition times of one pulse of the selected line."""
    missing = time[-1] - time[0]
    low, high = 0.1 * vpp, 0.9 * vpp
    up = first(time, line, low, rise, end, True)
    down = first(time, line, high, fall, end, False)
    return {
        "delay_ns": span(rise, first(time, line, vpp / 2, rise, end, True), missing),
        "delay_fall_ns": span(fall, first(time, line, vpp / 2, fall, end, False), missing),
        "rise_ns": span(up, None if up is None else first(time, line, high, up, end, True), missing),
        "fall_ns": span(down, None if down is None else first(time, line, low, down, end, False), missing),
    }


def integral(time, value, start, end):
    points = np.concatenate([[start], time[(time > start) & (time < end)], [end]])
    levels = np.interp(points, time, value)
    return float(np.sum(np.diff(points) * (levels[1:] + levels[:-1]) / 2))


def figures(waves, vdd, address, lines, oxides):
    time = waves["time"]
    found = pulses(waves, vdd, address, len(lines))
    result = {}

    # timing and levels on the lowest VPP
    lowest = min(CHARGES)
    timing = []
    for row, value, rise, fall, _, end in found:
        if value != lowest:
            continue
        vpp = float(np.interp(rise, time, waves["v(vpp)"]))
        line = waves[f"v({lines[row].lower()})"]
        timing.append(edges(time, line, vpp, rise, fall, end))
        timing[-1] |= {f"wl_{delay * 1e9:g}ns_v": float(np.interp(rise + delay, time, line)) for delay in SAMPLES}
    for name in ("delay_ns", "delay_fall_ns", "rise_ns", "fall_ns"):
        result[name] = max(one[name] for one in timing) * 1e9
    for delay in SAMPLES:
        name = f"wl_{delay * 1e9:g}ns_v"
        result[name] = min(one[name] for one in timing)

    # charge from VPP over each pulse, the largest on each level
    drawn = -waves[SOURCE]
    for value, name in CHARGES.items():
        result[name] = max(integral(time, drawn, rise - MARGIN, end)
                           for _, on, rise, _, _, end in found if on == value) * 1e12
    # the rise alone at 5.1 V, up to WLEN's fall, for the pump's droop on one word line
    result["charge_rise_pc"] = max(integral(time, drawn, rise - MARGIN, fall)
                                   for _, on, rise, fall, _, _ in found if on == RISE_LEVEL) * 1e12

    # the idle current on the highest level, after the ringing of the last pulse
    quiet = waves["v(vpp)"][time >= time[-1] - IDLE]
    if level(float(quiet.min())) != max(CHARGES) or quiet.max() - quiet.min() > FLAT:
        sys.exit(f"{SCRIPT}: VPP is not held at {max(CHARGES):g} V over the idle window")
    result["idle_na"] = integral(time, drawn, time[-1] - IDLE, time[-1]) / IDLE * 1e9

    # unselected lines either way from 0 V, and gate oxides
    disturb = []
    for row, _, _, _, start, end in found:
        inside = (time >= start) & (time <= end)
        disturb += [np.abs(waves[f"v({line.lower()})"][inside]).max() for other, line in enumerate(lines) if other != row]
    result["disturb_v"] = max(disturb)
    result["oxide_max_v"] = max(np.abs(waves[gate] - waves[other]).max()
                                for _, gate, *others in oxides for other in others)
    return result


def main():
    waves, vdd, address, lines, oxides = read()
    result = figures(waves, vdd, address, lines, oxides)
    for name in ("delay_ns", "delay_fall_ns", "rise_ns", "fall_ns", "wl_8ns_v", "wl_20ns_v", "charge_48_pc",
                 "charge_pc", "charge_54_pc", "charge_rise_pc", "idle_na", "disturb_v", "oxide_max_v"):
        print(f"{name} = {result[name]:.5f}")


if __name__ == "__main__":
    main()
