"""Row 0's word line after WLEN's rise, at every corner on VPP of 4.8 V and 5.4 V, for the sense bench.

Reads the waveforms of wl_drive that `signoff run signoff/posboost.toml` leaves for each corner, on the
extracted wl_drivers, and writes one table for each corner and VPP from row 0's pulse on that VPP. The
points are thinned so that linear interpolation between them stays within 2 mV of the simulated waveform.
The header names the commit, so the cells and the deck must be committed first.
"""

import argparse
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT / "benches"))

from posboost.analysis import kit  # noqa: E402
from waves import crossings  # noqa: E402

COMMAND = "signoff run signoff/posboost.toml"
RUNS = ROOT / "build" / "signoff" / "posboost" / "spec" / "wl_drive"
SOURCES = ["cells/wl_driver", "cells/wl_drivers", "benches/wl_drive.sp"]
LINE = "v(wl0)"
LEVELS = {"48": 4.8, "54": 5.4}
LEVEL_TOLERANCE = 5e-3
ADDRESS = ["v(a0)", "v(a1)", "v(a2)"]
SPAN = (-1.0, 30.0)     # ns from WLEN's 50% rise
TOLERANCE = 2e-3
MARGIN = 0.9            # of the tolerance, for the rounding of the written table


def fail(message):
    sys.exit(f"generate.py: {message}")


def thin(time, value, tolerance):
    """Indices of the points to keep, so that lines between them pass within tolerance of every point."""
    kept = [0]
    while kept[-1] < len(time) - 1:
        start, end = kept[-1], kept[-1] + 1
        while end + 1 < len(time):
            span = slice(start, end + 2)
            line = np.interp(time[span], time[[start, end + 1]], value[[start, end + 1]])
            if np.abs(line - value[span]).max() > tolerance:
                break
            end += 1
        kept.append(end)
    return np.array(kept)


def error(time, value, table_time, table_value):
    """The largest distance between the table, read linearly, and the waveform, at every point of either."""
    points = np.union1d(time, table_time)
    return np.abs(np.interp(points, table_time, table_value) - np.interp(points, time, value)).max()


def window(folder):
    """Row 0's word line from -1 ns to 30 ns after WLEN's rise, for each VPP, and the load in F."""
    path = folder / "wl_drive.txt"
    try:
        header = path.read_text().split("\n", 1)[0].split()
    except OSError as problem:
        fail(f"cannot read {path}: {problem.strerror}")
    names = ["time", "v(vdd)", "v(wlen)", "v(vpp)", LINE] + ADDRESS
    if missing := [name for name in names if name not in header]:
        fail(f"{path} has no column {', '.join(missing)}")
    try:
        data = np.loadtxt(path, skiprows=1, usecols=[header.index(name) for name in names], ndmin=2)
    except ValueError as problem:
        fail(f"{path}: {str(problem).splitlines()[0]}")
    waves = dict(zip(names, data.T))
    time = waves["time"] * 1e9
    vdd = float(np.median(waves["v(vdd)"]))

    edges, rising, _ = crossings(time, waves["v(wlen)"], vdd / 2)
    if not rising.any():
        fail(f"WLEN never rises in {path}")
    rows = [rise for rise in edges[rising]
            if all(np.interp(rise, time, waves[name]) < vdd / 2 for name in ADDRESS)]

    found = {}
    for label, vpp in LEVELS.items():
        rises = [rise for rise in rows if abs(np.interp(rise, time, waves["v(vpp)"]) - vpp) <= LEVEL_TOLERANCE]
        if not rises:
            fail(f"no pulse of row 0 on VPP of {vpp:g} V in {path}")
        rise = rises[0]
        if time[0] > rise + SPAN[0] or time[-1] < rise + SPAN[1]:
            fail(f"{path} does not span {SPAN[0]:g} ns to {SPAN[1]:g} ns about WLEN's rise at {rise:.1f} ns")
        inside = (time > rise + SPAN[0]) & (time < rise + SPAN[1])
        ends = np.interp([rise + SPAN[0], rise + SPAN[1]], time, waves[LINE])
        found[label] = (np.concatenate([[SPAN[0]], time[inside] - rise, [SPAN[1]]]),
                        np.concatenate([[ends[0]], waves[LINE][inside], [ends[1]]]))

    deck = (folder / "run.sp").read_text() if (folder / "run.sp").exists() else ""
    load = re.search(r"(?im)^\.param\s+cwl\s*=\s*(\S+)", deck)
    if not load:
        fail(f"{folder / 'run.sp'} has no .param cwl, the word line's load")
    cells = (folder / "cells.spice").read_text() if (folder / "cells.spice").exists() else ""
    if not re.search(r"(?m)^\* wl_drivers, extracted by", cells):
        fail(f"the run in {folder} is not on the extracted wl_drivers; run {COMMAND}")
    return found, load[1]


def commit(uncommitted):
    """The short commit, refused where the cells or the deck differ from it unless uncommitted is set."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode:
        fail(f"git rev-parse: {head.stderr.strip()}")
    status = subprocess.run(["git", "status", "--porcelain", "--", *SOURCES], cwd=ROOT, capture_output=True, text=True)
    changes = [line[3:] for line in status.stdout.splitlines()]
    if changes and not uncommitted:
        fail(f"uncommitted changes in {', '.join(changes)}; the tables name commit {head.stdout.strip()}, "
             "so commit them first")
    return head.stdout.strip() + (" with uncommitted changes" if changes else "")


def write(path, lines, time, value):
    text = "\n".join(f"# {line}" for line in lines) + "\n"
    text += "".join(f"{moment:.6f} {level:.6f}\n" for moment, level in zip(time, value))
    path.write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    parser.add_argument("--runs", type=Path, default=RUNS, help="folder of the runs, one folder for each corner")
    parser.add_argument("--to", type=Path, default=Path(__file__).resolve().parent, help="folder for the tables")
    parser.add_argument("--uncommitted", action="store_true", help="allow changes to the cells or the deck")
    args = parser.parse_args(argv)

    version = commit(args.uncommitted)
    corners = [corner.name for corner in kit.corners()]
    if missing := [name for name in corners if not (args.runs / name).is_dir()]:
        fail(f"no run for {', '.join(missing)} in {args.runs}; run {COMMAND}")
    tables = {}
    for corner in corners:
        found, load = window(args.runs / corner)
        for label, (time, value) in found.items():
            kept = thin(time, value, TOLERANCE * MARGIN)
            table = (np.round(time[kept], 6), np.round(value[kept], 6))
            if (worst := error(time, value, *table)) > TOLERANCE:
                fail(f"the table for {corner} at VPP {LEVELS[label]:g} V is {worst * 1e3:.2f} mV off")
            header = [f"generated by tests/cases/wl_waveforms/generate.py from {COMMAND}, commit {version}",
                      f"corner {corner}, VPP {LEVELS[label]:g} V, row 0 of the extracted wl_drivers, "
                      f"each word line loaded by {re.sub(r'f$', ' fF', load)}",
                      f"linear interpolation is within {TOLERANCE * 1e3:g} mV of the simulated waveform",
                      "time from WLEN's 50% rise (ns), WL (V)"]
            tables[args.to / f"wl0_{corner}_vpp{label}.txt"] = (header, *table)

    args.to.mkdir(parents=True, exist_ok=True)
    for path, (header, time, value) in tables.items():
        write(path, header, time, value)
        print(f"wrote {path} ({len(time)} points)")


if __name__ == "__main__":
    main()
