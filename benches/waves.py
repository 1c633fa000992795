"""Reading the waveforms that a bench's deck writes with wrdata, for the benches' post scripts."""

import math
import os
import sys
from pathlib import Path

import numpy as np


def crossings(time, value, level):
    """Times at which value passes level, whether each pass is rising, and the sample before each."""
    above = value > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index]), above[index + 1], index


def load(script, filename, columns):
    """The columns of $SIGNOFF_DIR/filename by name, and the supply; any fault in them stops the script."""
    folder = os.environ.get("SIGNOFF_DIR")
    supply = os.environ.get("SIGNOFF_VDD")
    if not folder:
        sys.exit(f"{script}: SIGNOFF_DIR is not set")
    if not supply:
        sys.exit(f"{script}: SIGNOFF_VDD is not set")
    try:
        vdd = float(supply)
    except ValueError:
        sys.exit(f"{script}: SIGNOFF_VDD = {supply!r} is not a number")
    if not math.isfinite(vdd) or vdd <= 0:
        sys.exit(f"{script}: SIGNOFF_VDD = {supply!r} is not a positive supply")

    path = Path(folder) / filename
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        sys.exit(f"{script}: cannot read {path}: {error.strerror}")
    if len(lines) < 2:
        sys.exit(f"{script}: {path} holds no waveform")
    header = lines[0].split()
    missing = [name for name in columns if name not in header]
    if missing:
        sys.exit(f"{script}: {path} has no column {', '.join(missing)}")
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        sys.exit(f"{script}: {path}: {str(error).splitlines()[0]}")
    if data.shape[1] != len(header):
        sys.exit(f"{script}: {path} has {data.shape[1]} values a row for {len(header)} names")
    if not np.isfinite(data).all():
        row = np.flatnonzero(~np.isfinite(data).all(axis=1))[0]
        sys.exit(f"{script}: {path} line {row + 2} holds a value that is not finite")
    step = np.diff(data[:, header.index("time")])
    if (step < 0).any():
        row = np.flatnonzero(step < 0)[0]
        sys.exit(f"{script}: {path} time goes back at line {row + 3}")

    # wrdata prints time to nine digits, so steps under a picosecond late in a run repeat a time; keep the first
    keep = np.concatenate([[True], step > 0])
    waves = {name: data[keep, header.index(name)] for name in columns}
    return waves, vdd
