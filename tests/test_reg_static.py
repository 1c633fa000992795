"""reg_static's trips against a second simulation of the same extracted pump_reg, with VPP stepped in 1 mV
steps that settle: up from under the lower trip until PUMP_ON falls, and down until it rises again."""

import numpy as np
import pytest

import runs
from posboost.analysis import kit, ngspice
from runs import figure

CORNER = "tt_3v0"
VREF = 1.275
STEP = 0.001        # V
HOLD = 5e-6         # s, each step's length, over ten times the comparator's delay at 0.1 mV/us
EDGE = 10e-9
MARGIN = 0.010      # the staircase's ends beyond reg_static's trips

# a stepped trip lies up to one step beyond the static one and may settle one step late, and reg_static's
# delay adds about 0.15 mV to each of its own trips
TRIP = 2.5e-3
HYSTERESIS = 3e-3


def staircase(low, high):
    """Levels up from low to high and back, in STEP steps."""
    count = int(round((high - low) / STEP))
    up = low + STEP * np.arange(count + 1)
    return np.concatenate([up, up[-2::-1]])


def stepped_trips(corner, folder, cells, low, high):
    """VPP at the first step up after which PUMP_ON is low, and at the first step down after which it is
    high; None for a trip that does not come."""
    (folder / "cells.spice").write_text(cells)
    levels = staircase(low, high)
    points = []
    for index, level in enumerate(levels):
        points += [f"{index * HOLD + (EDGE if index else 0):.9g} {level:.6f}", f"{(index + 1) * HOLD:.9g} {level:.6f}"]
    body = "\n".join([".include cells.spice", f"vdd vdd 0 {corner.vdd}", "vss vss 0 0", f"vref vref 0 {VREF}",
                      f"ven en 0 {corner.vdd}", f"vvpp vpp 0 pwl({' '.join(points)})",
                      "xdut vdd vss vpp vref en pump_on pump_reg", ".save v(pump_on)",
                      f".tran 10n {len(levels) * HOLD:.9g} 0 200n"])
    plots = ngspice.run(ngspice.deck(f"pump_reg stepped at {corner.name}", body, corner), folder, "stepped")
    time = ngspice.vector(plots, "Transient Analysis", "time")
    pump_on = ngspice.vector(plots, "Transient Analysis", "v(pump_on)")
    settled = np.interp((np.arange(len(levels)) + 1) * HOLD - EDGE, time, pump_on) > corner.vdd / 2
    if not settled[0]:
        return None, None
    top = len(levels) // 2
    falls = np.flatnonzero(~settled[:top + 1])
    upper = levels[falls[0]] if len(falls) else None
    rises = np.flatnonzero(settled[top:]) + top
    lower = levels[rises[0]] if upper is not None and len(rises) else None
    return upper, lower


def misses(found, upper, lower):
    """What differs between reg_static's figures and the stepped trips, as text; empty when all agree."""
    high, low, hysteresis = (figure(found, name) for name in ("trip_high_v", "trip_low_v", "hysteresis_v"))
    if upper is None or lower is None:
        return [f"the stepped VPP found no {'upper' if upper is None else 'lower'} trip within {MARGIN * 1e3:g} mV "
                f"of reg_static's {low:.4f} and {high:.4f} V"]
    wrong = []
    for name, static, stepped in (("upper", high, upper), ("lower", low, lower)):
        if abs(static - stepped) > TRIP:
            wrong.append(f"the {name} trip is {static:.4f} V in reg_static and {stepped:.4f} V stepped")
    if abs(hysteresis - (upper - lower)) > HYSTERESIS:
        wrong.append(f"the hysteresis is {hysteresis * 1e3:.2f} mV in reg_static and {(upper - lower) * 1e3:.2f} mV "
                     "stepped")
    return wrong


def test_static_trips_match_steps(tmp_path):
    found = runs.read("reg_static", CORNER)
    cells = (runs.folder("reg_static", CORNER) / "cells.spice").read_text()
    corner = {entry.name: entry for entry in kit.corners()}[CORNER]
    low, high = figure(found, "trip_low_v"), figure(found, "trip_high_v")
    upper, lower = stepped_trips(corner, tmp_path, cells, low - MARGIN, high + MARGIN)
    wrong = misses(found, upper, lower)
    assert not wrong, "\n".join(wrong) + f"\n{found}"


def sample(high=5.0842, low=5.0493, hysteresis=None):
    hysteresis = high - low if hysteresis is None else hysteresis
    return runs.parse(f"trip_low_v = {low}\ntrip_high_v = {high}\nhysteresis_v = {hysteresis:.5f}\n", "sample")


def test_sample_agrees():
    assert misses(sample(), 5.0850, 5.0485) == []


@pytest.mark.parametrize("stepped_upper, fails", [(5.0842 + TRIP - 1e-4, False), (5.0842 + TRIP + 1e-4, True)])
def test_upper_trip_either_side_of_the_tolerance(stepped_upper, fails):
    wrong = misses(sample(), stepped_upper, 5.0493 + (stepped_upper - 5.0842))
    assert any("upper trip" in line for line in wrong) == fails


def test_hysteresis_off_by_two_fails():
    assert any("hysteresis" in line for line in misses(sample(hysteresis=2 * 0.0349), 5.0850, 5.0485))


def test_swapped_trips_fail():
    wrong = misses(sample(high=5.0493, low=5.0842), 5.0850, 5.0485)
    assert any("upper trip" in line for line in wrong)
    assert any("hysteresis" in line for line in wrong)


def test_missing_stepped_trip_fails():
    assert any("no lower trip" in line for line in misses(sample(), 5.0850, None))
    assert any("no upper trip" in line for line in misses(sample(), None, None))


def test_missing_figure_fails():
    found = sample()
    del found["trip_low_v"]
    with pytest.raises(ValueError, match="trip_low_v is missing"):
        misses(found, 5.0850, 5.0485)


def test_garbled_figure_fails():
    found = sample()
    found["hysteresis_v"] = "0.O349"
    with pytest.raises(ValueError, match="not a number"):
        misses(found, 5.0850, 5.0485)


def test_missing_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "posboost")
    with pytest.raises(pytest.fail.Exception, match="signoff run signoff/posboost.toml"):
        test_static_trips_match_steps(tmp_path)
