import pytest

import runs
from runs import figure

CORNER = "tt_3v0"

# seven inverting stages, two passes a ring period, and four ring periods a period of the phases
STAGES = 7
RING_PERIODS = 4

# a factor of 2 either way must fail
TOLERANCE = 0.35

SAMPLE = """\
freq_mhz = {freq}
stage_ns = {stage}
idd_run_ua = 374.48
stops = 9
edges_after_stop = 1
"""


def hand_frequency(stage_ns):
    """Frequency of the phases in MHz from the delay of one stage of the ring."""
    if stage_ns <= 0:
        raise ValueError(f"stage_ns = {stage_ns} must be positive")
    return 1e3 / (2 * STAGES * RING_PERIODS * stage_ns)


def frequency_error(found):
    return figure(found, "freq_mhz") / hand_frequency(figure(found, "stage_ns")) - 1


def sample(freq=34.423, stage=0.5405):
    return runs.parse(SAMPLE.format(freq=freq, stage=stage), "sample")


def test_frequency_matches_one_stage():
    found = runs.read("osc", CORNER)

    error = frequency_error(found)
    assert abs(error) <= TOLERANCE, f"frequency is {error:+.0%} from the one-stage figure\n{found}"

    # benches/osc.py ran on this run's waveforms
    assert figure(found, "stops") == 9, found
    assert figure(found, "runts") == 0, found
    assert figure(found, "edges_after_stop") <= 1, found
    assert 0.4 <= figure(found, "plate_high_min_frac") <= 0.6, found
    for name, quarter in (("phase_p2_deg", 90), ("phase_p1b_deg", 180), ("phase_p2b_deg", 270)):
        assert abs(figure(found, name) - quarter) <= 10, found


def test_hand_figure():
    # 0.54 ns a stage is 33.1 MHz
    assert hand_frequency(0.5405) == pytest.approx(33.04, rel=1e-3)


def test_sample_reads():
    assert frequency_error(sample()) == pytest.approx(34.423 / hand_frequency(0.5405) - 1)


@pytest.mark.parametrize("ratio", [0.66, 1.34])
def test_inside_tolerance(ratio):
    assert abs(frequency_error(sample(freq=33.04 * ratio))) <= TOLERANCE


@pytest.mark.parametrize("ratio", [0.64, 1.36, 0.5, 2.0])
def test_outside_tolerance(ratio):
    assert abs(frequency_error(sample(freq=33.04 * ratio))) > TOLERANCE


def test_ring_frequency_in_place_of_the_phases_fails():
    assert abs(frequency_error(sample(freq=4 * 33.04))) > TOLERANCE


@pytest.mark.parametrize("stage", ["-0.5405", "0"])
def test_stage_delay_of_the_wrong_sense_fails(stage):
    with pytest.raises(ValueError, match="must be positive"):
        frequency_error(sample(stage=stage))


@pytest.mark.parametrize("name", ["freq_mhz", "stage_ns"])
def test_missing_figure(name):
    found = sample()
    del found[name]
    with pytest.raises(ValueError, match=f"{name} is missing"):
        frequency_error(found)


@pytest.mark.parametrize("garbled", ["3.4.4", "34,4", "nan", "", "34MHz"])
def test_garbled_number(garbled):
    with pytest.raises(ValueError):
        frequency_error(sample(freq=garbled))


def test_missing_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "posboost")
    with pytest.raises(pytest.fail.Exception, match="signoff run signoff/posboost.toml"):
        test_frequency_matches_one_stage()
