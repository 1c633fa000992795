import sys
from pathlib import Path

import pytest

from posboost.analysis import kit, sizing
from printed import figure, figures, simulate

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "gds" / "pump_doubler.gds"
CORNER = "tt_3v6"

# a factor of 2 either way must fail
TOLERANCE = 0.35

SAMPLE = (
    "doubler tt_3v6: fwd_bias_51_v=0.15924, fwd_bias_54_v=0.063467, fwd_bias_start_v=0.58329, "
    "vpp_start_400ns_v=5.2415, period_a_start=7.2382e-08, period_a_end=1.688e-07, freq_mhz=41.486, "
    "iclamp_a=6.0013e-05, charge_per_edge_pc={charge}, step_start_v=5.1233, step_end_v=5.2029, "
    "step_start=4.0985e-07, step_end=4.3396e-07, step_per_edge_mv={step}\n"
    "Not a sign-off. Extracted netlists; runs in build/signoff/posboost.sim.doubler/spec\n"
)


def refined(corner=CORNER):
    """The refined hand figures of doc/hand_analysis.rst at one corner: step in mV, charge in pC."""
    by_name = {entry.name: entry for entry in kit.corners()}
    row = sizing.pump_corner(sizing.PumpDesign(), by_name[corner])
    return row["refined_step"] * 1e3, row["refined_charge"] * 1e12


def errors(output, hand=None):
    """Relative differences of the simulated step and charge per edge from the refined hand figures."""
    hand_step, hand_charge = refined() if hand is None else hand
    found = figures(output, "doubler", CORNER)
    return (figure(found, "step_per_edge_mv") / hand_step - 1,
            figure(found, "charge_per_edge_pc") / hand_charge - 1)


def test_step_and_charge_match_hand():
    output = simulate("doubler", CORNER, LAYOUT)

    step, charge = errors(output)
    assert abs(step) <= TOLERANCE, f"step per edge is {step:+.0%} from the refined hand figure\n{output}"
    assert abs(charge) <= TOLERANCE, f"charge per edge is {charge:+.0%} from the refined hand figure\n{output}"


def test_missing_layout_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "LAYOUT", tmp_path / "pump_doubler.gds")
    with pytest.raises(pytest.fail.Exception, match="make gds"):
        test_step_and_charge_match_hand()


def test_refined_figures_at_tt_3v6():
    # the page's refined step at tt_3v6 is 24.3 mV on 16 pF, and one edge carries about 0.39 pC
    step, charge = refined()
    assert step == pytest.approx(24.3, rel=0.03)
    assert charge == pytest.approx(step * 1e-3 * 16.2, rel=0.03)


HAND = (25.0, 0.40)


def test_sample_reads():
    step, charge = errors(SAMPLE.format(step=22.209, charge=0.38575), HAND)
    assert step == pytest.approx(22.209 / 25.0 - 1)
    assert charge == pytest.approx(0.38575 / 0.40 - 1)


@pytest.mark.parametrize("ratio", [0.66, 1.34])
def test_inside_tolerance(ratio):
    step, charge = errors(SAMPLE.format(step=25.0 * ratio, charge=0.40 * ratio), HAND)
    assert abs(step) <= TOLERANCE and abs(charge) <= TOLERANCE


@pytest.mark.parametrize("ratio", [0.64, 1.36, 0.5, 2.0])
def test_outside_tolerance(ratio):
    step, charge = errors(SAMPLE.format(step=25.0 * ratio, charge=0.40 * ratio), HAND)
    assert abs(step) > TOLERANCE and abs(charge) > TOLERANCE


def test_a_swapped_sense_fails():
    step, charge = errors(SAMPLE.format(step=-22.209, charge=-0.38575), HAND)
    assert abs(step) > TOLERANCE and abs(charge) > TOLERANCE


@pytest.mark.parametrize("name", ["step_per_edge_mv", "charge_per_edge_pc"])
def test_missing_figure(name):
    output = SAMPLE.format(step=22.209, charge=0.38575)
    value = "22.209" if name == "step_per_edge_mv" else "0.38575"
    output = output.replace(f", {name}={value}", "")
    with pytest.raises(ValueError, match=f"{name} is missing"):
        errors(output, HAND)


@pytest.mark.parametrize("garbled", ["2.3.157", "23,157", "nan", "", "23.157mV"])
def test_garbled_number(garbled):
    with pytest.raises(ValueError):
        errors(SAMPLE.format(step=garbled, charge=0.38575), HAND)


def test_empty_output():
    with pytest.raises(ValueError, match="no figures"):
        errors("", HAND)


def test_other_corner_only():
    with pytest.raises(ValueError, match="no figures"):
        errors(SAMPLE.format(step=22.209, charge=0.38575).replace("tt_3v6", "ss_3v0"), HAND)
