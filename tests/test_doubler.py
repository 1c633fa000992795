import math
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "gds" / "pump_doubler.gds"
CORNER = "tt_3v6"

# a factor of 2 either way must fail
TOLERANCE = 0.35

SAMPLE = (
    "doubler tt_3v6: vpp_1us_v=6.1474, vppc_release_v=5.1033, vppc_period_v=5.1897, "
    "step_per_edge_mv={step}, hand_step_mv=25.926, fwd_bias_v=0.67675, fwd_bias_start_v=1.0058\n"
    "Not a sign-off. Extracted netlists; runs in build/signoff/posboost.sim.doubler/spec\n"
)


def figures(output, bench="doubler", corner=CORNER):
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


def step_error(output):
    """Relative difference of the simulated step per edge from the hand figure."""
    found = figures(output)
    simulated = figure(found, "step_per_edge_mv")
    hand = figure(found, "hand_step_mv")
    if hand <= 0:
        raise ValueError(f"hand_step_mv = {hand} must be positive")
    return simulated / hand - 1


def test_step_per_edge_matches_hand():
    if not LAYOUT.exists():
        pytest.fail(f"{LAYOUT} is missing; run make gds")

    command = ["signoff", "sim", "signoff/posboost.toml", "doubler", "--corner", CORNER]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert "Extracted netlists" in output, output

    error = step_error(output)
    assert abs(error) <= TOLERANCE, f"step per edge is {error:+.0%} from the hand figure\n{output}"


def test_missing_layout_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "LAYOUT", tmp_path / "pump_doubler.gds")
    with pytest.raises(pytest.fail.Exception, match="make gds"):
        test_step_per_edge_matches_hand()


def test_sample_reads():
    assert step_error(SAMPLE.format(step=23.157)) == pytest.approx(23.157 / 25.926 - 1)


@pytest.mark.parametrize("ratio", [0.66, 1.34])
def test_inside_tolerance(ratio):
    assert abs(step_error(SAMPLE.format(step=25.926 * ratio))) <= TOLERANCE


@pytest.mark.parametrize("ratio", [0.64, 1.36, 0.5, 2.0])
def test_outside_tolerance(ratio):
    assert abs(step_error(SAMPLE.format(step=25.926 * ratio))) > TOLERANCE


def test_missing_figure():
    output = SAMPLE.format(step=23.157).replace("step_per_edge_mv=23.157, ", "")
    with pytest.raises(ValueError, match="step_per_edge_mv is missing"):
        step_error(output)


@pytest.mark.parametrize("garbled", ["2.3.157", "23,157", "nan", "", "23.157mV"])
def test_garbled_number(garbled):
    with pytest.raises(ValueError):
        step_error(SAMPLE.format(step=garbled))


def test_empty_output():
    with pytest.raises(ValueError, match="no figures"):
        step_error("")


def test_other_corner_only():
    with pytest.raises(ValueError, match="no figures"):
        step_error(SAMPLE.format(step=23.157).replace("tt_3v6", "ss_3v0"))
