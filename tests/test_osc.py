import sys
from pathlib import Path

import pytest

from printed import figure, figures, simulate

ROOT = Path(__file__).resolve().parents[1]
LAYOUT = ROOT / "build" / "gds" / "pump_osc.gds"
CORNER = "tt_3v0"

# seven inverting stages, two passes a ring period, and four ring periods a period of the phases
STAGES = 7
RING_PERIODS = 4

# a factor of 2 either way must fail
TOLERANCE = 0.35

SAMPLE = (
    "osc tt_3v0: p1_rise_a=4.8824e-08, p1_rise_b=1.6503e-07, freq_mhz={freq}, "
    "stage_a=8.0852e-08, stage_b=8.1392e-08, stage_ns={stage}, idd_run_ua=374.48, "
    "idd_stop_ua=0.0086, plate_high_min_frac=0.4242, stops=9, edges_after_stop=1, stop_delay_ns=3.5075, runts=0, "
    "phase_p2_deg=88.48, phase_p1b_deg=181.88, phase_p2b_deg=272.47\n"
    "Not a sign-off. Extracted netlists; runs in build/signoff/posboost.sim.osc/spec\n"
)


def hand_frequency(stage_ns):
    """Frequency of the phases in MHz from the delay of one stage of the ring."""
    if stage_ns <= 0:
        raise ValueError(f"stage_ns = {stage_ns} must be positive")
    return 1e3 / (2 * STAGES * RING_PERIODS * stage_ns)


def frequency_error(output, corner=CORNER):
    found = figures(output, "osc", corner)
    return figure(found, "freq_mhz") / hand_frequency(figure(found, "stage_ns")) - 1


def test_frequency_matches_one_stage():
    output = simulate("osc", CORNER, LAYOUT)

    error = frequency_error(output)
    assert abs(error) <= TOLERANCE, f"frequency is {error:+.0%} from the one-stage figure\n{output}"

    # benches/osc.py ran on this run's waveforms
    found = figures(output, "osc", CORNER)
    assert figure(found, "stops") == 9, output
    assert figure(found, "runts") == 0, output
    assert figure(found, "edges_after_stop") <= 1, output
    assert 0.4 <= figure(found, "plate_high_min_frac") <= 0.6, output
    for name, quarter in (("phase_p2_deg", 90), ("phase_p1b_deg", 180), ("phase_p2b_deg", 270)):
        assert abs(figure(found, name) - quarter) <= 10, output


def test_missing_layout_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(sys.modules[__name__], "LAYOUT", tmp_path / "pump_osc.gds")
    with pytest.raises(pytest.fail.Exception, match="make gds"):
        test_frequency_matches_one_stage()


def test_hand_figure():
    # 0.54 ns a stage is 33.1 MHz
    assert hand_frequency(0.5405) == pytest.approx(33.04, rel=1e-3)


def test_sample_reads():
    assert frequency_error(SAMPLE.format(freq=34.423, stage=0.5405)) == pytest.approx(34.423 / hand_frequency(0.5405) - 1)


@pytest.mark.parametrize("ratio", [0.66, 1.34])
def test_inside_tolerance(ratio):
    assert abs(frequency_error(SAMPLE.format(freq=33.04 * ratio, stage=0.5405))) <= TOLERANCE


@pytest.mark.parametrize("ratio", [0.64, 1.36, 0.5, 2.0])
def test_outside_tolerance(ratio):
    assert abs(frequency_error(SAMPLE.format(freq=33.04 * ratio, stage=0.5405))) > TOLERANCE


def test_ring_frequency_in_place_of_the_phases_fails():
    assert abs(frequency_error(SAMPLE.format(freq=4 * 33.04, stage=0.5405))) > TOLERANCE


@pytest.mark.parametrize("stage", ["-0.5405", "0"])
def test_stage_delay_of_the_wrong_sense_fails(stage):
    with pytest.raises(ValueError, match="must be positive"):
        frequency_error(SAMPLE.format(freq=34.423, stage=stage))


@pytest.mark.parametrize("name", ["freq_mhz", "stage_ns"])
def test_missing_figure(name):
    output = SAMPLE.format(freq=34.423, stage=0.5405)
    value = "34.423" if name == "freq_mhz" else "0.5405"
    with pytest.raises(ValueError, match=f"{name} is missing"):
        frequency_error(output.replace(f", {name}={value}", ""))


@pytest.mark.parametrize("garbled", ["3.4.4", "34,4", "nan", "", "34MHz"])
def test_garbled_number(garbled):
    with pytest.raises(ValueError):
        frequency_error(SAMPLE.format(freq=garbled, stage=0.5405))


def test_other_corner_only():
    with pytest.raises(ValueError, match="no figures"):
        frequency_error(SAMPLE.format(freq=34.423, stage=0.5405).replace("tt_3v0", "ff_3v6"))
