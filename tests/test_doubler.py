import pytest

import runs
from posboost.analysis import kit, sizing
from runs import figure

CORNER = "tt_3v6"

# a factor of 2 either way must fail
TOLERANCE = 0.35

SAMPLE = """\
fwd_bias_51_v       =  1.542106e-01 at=  2.668477e-07
freq_mhz            =  4.14846e+01
charge_per_edge_pc  =  {charge}
step_per_edge_mv    =  {step}
edge_dip_mv = 0.345
"""


def refined(corner=CORNER):
    """The refined hand figures of doc/hand_analysis.rst at one corner: step in mV, charge in pC."""
    by_name = {entry.name: entry for entry in kit.corners()}
    row = sizing.pump_corner(sizing.PumpDesign(), by_name[corner])
    return row["refined_step"] * 1e3, row["refined_charge"] * 1e12


def errors(found, hand=None):
    """Relative differences of the simulated step and charge per edge from the refined hand figures."""
    hand_step, hand_charge = refined() if hand is None else hand
    return (figure(found, "step_per_edge_mv") / hand_step - 1,
            figure(found, "charge_per_edge_pc") / hand_charge - 1)


def sample(step=22.209, charge=0.38575):
    return runs.parse(SAMPLE.format(step=step, charge=charge), "sample")


def test_step_and_charge_match_hand():
    found = runs.read("doubler", CORNER)

    step, charge = errors(found)
    assert abs(step) <= TOLERANCE, f"step per edge is {step:+.0%} from the refined hand figure\n{found}"
    assert abs(charge) <= TOLERANCE, f"charge per edge is {charge:+.0%} from the refined hand figure\n{found}"


def test_refined_figures_at_tt_3v6():
    # the page's refined step at tt_3v6 is 24.3 mV on 16 pF, and one edge carries about 0.39 pC
    step, charge = refined()
    assert step == pytest.approx(24.3, rel=0.03)
    assert charge == pytest.approx(step * 1e-3 * 16.2, rel=0.03)


HAND = (25.0, 0.40)


def test_sample_reads():
    step, charge = errors(sample(), HAND)
    assert step == pytest.approx(22.209 / 25.0 - 1)
    assert charge == pytest.approx(0.38575 / 0.40 - 1)


@pytest.mark.parametrize("ratio", [0.66, 1.34])
def test_inside_tolerance(ratio):
    step, charge = errors(sample(25.0 * ratio, 0.40 * ratio), HAND)
    assert abs(step) <= TOLERANCE and abs(charge) <= TOLERANCE


@pytest.mark.parametrize("ratio", [0.64, 1.36, 0.5, 2.0])
def test_outside_tolerance(ratio):
    step, charge = errors(sample(25.0 * ratio, 0.40 * ratio), HAND)
    assert abs(step) > TOLERANCE and abs(charge) > TOLERANCE


def test_a_swapped_sense_fails():
    step, charge = errors(sample(-22.209, -0.38575), HAND)
    assert abs(step) > TOLERANCE and abs(charge) > TOLERANCE


@pytest.mark.parametrize("name", ["step_per_edge_mv", "charge_per_edge_pc"])
def test_missing_figure(name):
    found = sample()
    del found[name]
    with pytest.raises(ValueError, match=f"{name} is missing"):
        errors(found, HAND)


@pytest.mark.parametrize("garbled", ["2.3.157", "23,157", "nan", "", "23.157mV"])
def test_garbled_number(garbled):
    with pytest.raises(ValueError):
        errors(sample(step=garbled), HAND)


def test_missing_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "posboost")
    with pytest.raises(pytest.fail.Exception, match="signoff run signoff/posboost.toml"):
        test_step_and_charge_match_hand()
