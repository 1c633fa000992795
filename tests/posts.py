"""Running a bench's post script on waveforms that a test writes, as signoff runs it after the deck."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


def write(folder, filename, waves, header):
    """waves by name into folder/filename in wrdata's layout, with the names of header in its first line."""
    names = header.split()
    data = np.column_stack([waves[name] for name in names])
    np.savetxt(Path(folder) / filename, data, fmt="%.10e", header=header, comments="")


def run(script, folder, vdd):
    """The finished run of benches/script with SIGNOFF_DIR and SIGNOFF_VDD set; None leaves one unset."""
    environment = dict(os.environ)
    for name, value in (("SIGNOFF_DIR", folder), ("SIGNOFF_VDD", vdd)):
        environment.pop(name, None)
        if value is not None:
            environment[name] = str(value)
    return subprocess.run([sys.executable, str(ROOT / "benches" / script)], cwd=ROOT, env=environment,
                          capture_output=True, text=True, timeout=60)


def figures(result, names):
    """The script's printed figures; it must exit cleanly and print exactly names."""
    assert result.returncode == 0, result.stderr
    found = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        found[name] = float(value)
    assert sorted(found) == sorted(names), result.stdout
    return found
