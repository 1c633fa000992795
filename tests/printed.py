import math
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def figures(output, bench, corner):
    """The name=value pairs that signoff sim prints for one bench and corner, as text."""
    prefix = f"{bench} {corner}:"
    for line in output.splitlines():
        if not line.startswith(prefix):
            continue
        found = {}
        for pair in line[len(prefix):].split(","):
            name, equals, value = pair.strip().partition("=")
            if not equals or not name or not value:
                raise ValueError(f"cannot read {pair.strip()!r} in {line!r}")
            found[name] = value
        return found
    raise ValueError(f"no figures for {bench} at {corner} in the output")


def figure(found, name):
    if name not in found:
        raise ValueError(f"{name} is missing")
    try:
        value = float(found[name])
    except ValueError:
        raise ValueError(f"{name} = {found[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[name]!r} is not a number")
    return value


def simulate(bench, corner, layout):
    """What signoff sim prints for one bench at one corner, on the extracted netlists."""
    if not layout.exists():
        pytest.fail(f"{layout} is missing; run make gds")
    command = ["signoff", "sim", "signoff/posboost.toml", bench, "--corner", corner]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    output = result.stdout + result.stderr

    # signoff sim exits with 1 while a row of the bench is missed, such as the start-up forward bias
    assert result.returncode in (0, 1), output
    assert "Extracted netlists" in output, output
    return output
