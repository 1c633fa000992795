"""reg_trip on the extracted pump_reg against a second simulation and hand figures: the trips about those of
a DC sweep of the schematic, the divider's 4:1, and the divider current against one leg's operating point.

The comparator trips where its output stage balances, not where the pair does, so its trips sit some 50 mV
under 4 x VREF; the DC sweep of the schematic netlist gives that offset without the layout's wiring."""

from pathlib import Path

import numpy as np
import pytest

import runs
from posboost.analysis import devices, kit, ngspice
from runs import figure

ROOT = Path(__file__).resolve().parents[1]
CORNER = "tt_3v0"
VREF = 1.275
LEGS = 4
LEG_W, LEG_L = 2, 10              # cells/pump_reg/devices.py
V_DIVIDER = 5.4                   # reg_trip reads the divider current as VPP passes 5.4 V

# the centre of the trips within 10 mV of the schematic's, each trip within 5 mV of the centre plus or minus half
# the hysteresis, each VPP trip within 0.2% of four times the tap's, and the current within 5% of one leg's
CENTRE = 0.010
HALF = 0.005
RATIO = 0.002
CURRENT = 0.05

SAMPLE = """\
idiv_ua = {idiv}
icmp_ua = 3.4434
trip_high_v = {high}
trip_low_v = {low}
hysteresis_v = {hyst}
tap_high_v = {tap_high}
tap_low_v = {tap_low}
pump_on_edges = 2
"""


def sample(high=5.1152, low=5.0852, hyst=None, tap_high=None, tap_low=None, idiv=0.46049):
    hyst = high - low if hyst is None else hyst
    tap_high = high / LEGS if tap_high is None else tap_high
    tap_low = low / LEGS if tap_low is None else tap_low
    text = SAMPLE.format(idiv=idiv, high=high, low=low, hyst=hyst, tap_high=tap_high, tap_low=tap_low)
    return runs.parse(text, "sample")


def leg_current(tmp_path):
    by_name = {entry.name: entry for entry in kit.corners()}
    return devices.diode_current(by_name[CORNER], tmp_path, LEG_W, LEG_L, V_DIVIDER / LEGS) * 1e6


def schematic_centre(tmp_path):
    """The centre of the trips of the schematic netlist in a DC sweep of VPP up and then down."""
    corner = {entry.name: entry for entry in kit.corners()}[CORNER]
    netlist = ROOT / "build" / "netlist" / "pump_reg.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; run make netlists")
    trips = []
    for name, start, stop, step in (("up", 4.9, 5.3, 0.0005), ("down", 5.3, 4.9, -0.0005)):
        body = "\n".join([f'.include "{netlist}"', f"vdd vdd 0 {corner.vdd}", "vss vss 0 0", f"vref vref 0 {VREF}",
                          f"ven en 0 {corner.vdd}", "vvpp vpp 0 5",
                          "xdut vdd vss vpp vref en pump_on pump_reg", f".dc vvpp {start} {stop} {step}"])
        plots = ngspice.run(ngspice.deck(f"pump_reg sweep {name}", body, corner), tmp_path / name, "sweep")
        vpp = ngspice.vector(plots, "DC transfer characteristic", "v(vpp)")
        pump_on = ngspice.vector(plots, "DC transfer characteristic", "v(pump_on)")
        high = pump_on > corner.vdd / 2
        flips = np.flatnonzero(high[1:] != high[:-1])
        if not len(flips):
            pytest.fail(f"PUMP_ON does not switch in the {name} sweep of the schematic")
        trips.append(vpp[flips[0] + 1])
    return sum(trips) / 2


def misses(found, hand_current, hand_centre=LEGS * VREF):
    """What differs from the hand figures, as text; empty when all agree."""
    high, low, hyst = (figure(found, name) for name in ("trip_high_v", "trip_low_v", "hysteresis_v"))
    tap_high, tap_low = figure(found, "tap_high_v"), figure(found, "tap_low_v")
    current = figure(found, "idiv_ua")
    wrong = []
    if not hyst > 0 or abs(hyst - (high - low)) > 1e-4:
        wrong.append(f"hysteresis {hyst} V is not the upper trip {high} V less the lower {low} V, above 0")
    centre = (high + low) / 2
    if abs(centre - hand_centre) > CENTRE:
        wrong.append(f"the trips centre on {centre:.4f} V, not on {hand_centre:.4f} V")
    for name, trip, sign in (("upper", high, 1), ("lower", low, -1)):
        hand = hand_centre + sign * hyst / 2
        if abs(trip - hand) > HALF:
            wrong.append(f"the {name} trip {trip:.4f} V is not {hand_centre:.4f} V {'+' if sign > 0 else '-'} half the "
                         f"hysteresis, {hand:.4f} V")
    for name, trip, tap in (("upper", high, tap_high), ("lower", low, tap_low)):
        if abs(trip / tap / LEGS - 1) > RATIO:
            wrong.append(f"the {name} trip {trip:.4f} V is {trip / tap:.4f} times the tap's, not 4")
    if abs(current / hand_current - 1) > CURRENT:
        wrong.append(f"the divider draws {current:.4f} uA against one leg's {hand_current:.4f} uA at "
                     f"{V_DIVIDER / LEGS:.3f} V")
    return wrong


def test_trips_and_divider_match_hand(tmp_path):
    found = runs.read("reg_trip", CORNER)
    wrong = misses(found, leg_current(tmp_path), schematic_centre(tmp_path))
    assert not wrong, "\n".join(wrong) + f"\n{found}"


def test_leg_current_at_tt_3v0(tmp_path):
    # one 2/10 leg at 1.35 V carries about 0.46 uA at tt_3v0, as the divider does in reg_trip
    assert leg_current(tmp_path) == pytest.approx(0.46, rel=0.05)


def test_sample_agrees():
    assert misses(sample(), 0.4605) == []


@pytest.mark.parametrize("factor", [0.5, 2])
def test_divider_current_off_by_two_fails(factor):
    assert any("divider draws" in line for line in misses(sample(idiv=0.46049 * factor), 0.4605))


@pytest.mark.parametrize("legs", [2, 8])
def test_wrong_divider_ratio_fails(legs):
    # a divider of 2 or 8 legs would trip near 2 or 8 x VREF
    high, low = legs * 1.2788, legs * 1.2713
    wrong = misses(sample(high, low, tap_high=1.2788, tap_low=1.2713), 0.4605)
    assert any("centre" in line for line in wrong)
    assert any("times the tap's" in line for line in wrong)


def test_swapped_trips_fail():
    wrong = misses(sample(high=5.0852, low=5.1152), 0.4605)
    assert any("above 0" in line for line in wrong)


@pytest.mark.parametrize("high, low", [(5.1352, 5.1052), (5.0952, 5.0652)])
def test_trips_off_centre_fail(high, low):
    # both trips 20 mV above or below where a centre of 4 x VREF and the hysteresis put them
    wrong = misses(sample(high, low), 0.4605)
    assert any("centre" in line for line in wrong)
    assert any("half the hysteresis" in line for line in wrong)


def test_hysteresis_that_is_not_the_difference_fails():
    assert any("less the lower" in line for line in misses(sample(hyst=0.06), 0.4605))


def test_missing_figure_fails():
    found = sample()
    del found["tap_low_v"]
    with pytest.raises(ValueError, match="tap_low_v is missing"):
        misses(found, 0.4605)


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        misses(sample(idiv="0.46O49"), 0.4605)


def test_missing_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "posboost")
    with pytest.raises(pytest.fail.Exception, match="signoff run signoff/posboost.toml"):
        test_trips_and_divider_match_hand(tmp_path)
