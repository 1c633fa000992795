import numpy as np
import pytest

import posts

HEADER = "time v(vdd) v(vpp) v(fwd) v(xdut.pump_on)"
FIGURES = ["bursts", "enter_us", "fwd_bias_start_v", "startup_us", "vpp_end_v", "vpp_peak_v"]
VDD = 3.0
END = 7.0          # us, the run's length in benches/pump_start.sp


def start_waves(vpp_points, vdd_top=VDD, pump_rises=(), fwd_points=((0, 0.1), (END, 0.1))):
    """A run in us on a 1 ns grid: VDD ramps to vdd_top in 1 us, VPP and the forward bias follow their
    (time, V) points, and PUMP_ON is high from 0.5 us except for 20 ns before each of pump_rises."""
    time = np.linspace(0, END, 7001)
    vpp = np.interp(time, *zip(*vpp_points))
    pump_on = np.where(time > 0.5, VDD, 0.0)
    for rise in pump_rises:
        pump_on[(time > rise - 0.02) & (time <= rise)] = 0.0
    return {"time": time * 1e-6, "v(vdd)": np.interp(time, [0, 1, END], [0, vdd_top, vdd_top]), "v(vpp)": vpp,
            "v(fwd)": np.interp(time, *zip(*fwd_points)), "v(xdut.pump_on)": pump_on}


def run(tmp_path, waves, header=HEADER):
    posts.write(tmp_path, "pump_start.txt", waves, header)
    return posts.run("pump_start.py", tmp_path, VDD)


def post(tmp_path, waves):
    return posts.figures(run(tmp_path, waves), FIGURES)


# VDD reaches 3.0 V at 1 us and VPP, rising 1.05 V/us from 3.0 V, enters the window at 4.8 V at 2.714 us
RISE = [(0, 0), (1, 3.0), (3, 5.1)]
ENTRY = 1 + 1.8 / 2.1 * 2


def test_enters_and_stays(tmp_path):
    found = post(tmp_path, start_waves(RISE + [(END, 5.1)], pump_rises=(2.0, 4.0, 5.0, 6.0)))
    assert found["enter_us"] == pytest.approx(ENTRY, abs=1e-3)
    assert found["startup_us"] == pytest.approx(ENTRY - 1, abs=1e-3)
    assert found["vpp_end_v"] == pytest.approx(5.1)
    assert found["vpp_peak_v"] == pytest.approx(5.1)
    assert found["bursts"] == 3


def test_overshoot_counts_the_later_entry(tmp_path):
    # through 5.4 V at 3 us to 5.5 V, back down through 5.4 V at 3.25 us
    found = post(tmp_path, start_waves([(0, 0), (1, 3.0), (3, 5.5), (4, 5.1), (END, 5.1)]))
    assert found["enter_us"] == pytest.approx(3.25, abs=1e-3)
    assert found["startup_us"] == pytest.approx(2.25, abs=1e-3)
    assert found["vpp_peak_v"] == pytest.approx(5.5)


def test_dip_after_entry_counts_the_later_entry(tmp_path):
    # down to 4.7 V at 4 us, back up through 4.8 V at 4.25 us
    found = post(tmp_path, start_waves(RISE + [(3.5, 5.1), (4, 4.7), (5, 5.1), (END, 5.1)]))
    assert found["enter_us"] == pytest.approx(4.25, abs=1e-3)
    assert found["startup_us"] == pytest.approx(3.25, abs=1e-3)


def test_never_entering_fails(tmp_path):
    found = post(tmp_path, start_waves([(0, 0), (1, 3.0), (5, 4.5), (END, 4.5)], pump_rises=(3.0,)))
    assert found["startup_us"] == pytest.approx(END - 1, abs=1e-3)
    assert found["startup_us"] > 5
    assert found["enter_us"] == pytest.approx(END)
    assert found["bursts"] == 0


def test_ending_outside_fails(tmp_path):
    found = post(tmp_path, start_waves(RISE + [(5, 5.1), (6, 5.6), (END, 5.6)]))
    assert found["startup_us"] == pytest.approx(END - 1, abs=1e-3)
    assert found["startup_us"] > 5
    assert found["vpp_end_v"] == pytest.approx(5.6)


def test_supply_short_of_3v_fails(tmp_path):
    found = post(tmp_path, start_waves(RISE + [(END, 5.1)], vdd_top=2.9))
    assert found["startup_us"] == pytest.approx(END)


@pytest.mark.parametrize("level, inside", [(4.8, True), (4.8005, True), (4.7995, False),
                                           (5.4, True), (5.3995, True), (5.4005, False)])
def test_settling_at_the_edges(tmp_path, level, inside):
    found = post(tmp_path, start_waves([(0, 0), (1, 3.0), (4, level), (END, level)]))
    if inside:
        assert found["startup_us"] < 3.5
    else:
        assert found["startup_us"] == pytest.approx(END - 1, abs=1e-3)


@pytest.mark.parametrize("top, entry", [(5.3995, ENTRY), (5.4005, 3.5)])
def test_peak_at_the_upper_edge(tmp_path, top, entry):
    # a peak at 3.5 us over 5.4 V leaves the window, and the fall from it enters again there
    found = post(tmp_path, start_waves(RISE + [(3.5, top), (4, 5.1), (END, 5.1)]))
    assert found["enter_us"] == pytest.approx(entry, abs=2e-3)


@pytest.mark.parametrize("fwd_points", [[(0, 0), (0.5, 0.6), (0.6, 0.1), (5.9, 0.1), (6, 0.4), (END, 0.1)],
                                        [(0, 0), (0.5, 0.4), (0.6, 0.1), (5.9, 0.1), (6, 0.6), (END, 0.1)]])
def test_forward_bias_peak_early_or_late(tmp_path, fwd_points):
    found = post(tmp_path, start_waves(RISE + [(END, 5.1)], fwd_points=fwd_points))
    assert found["fwd_bias_start_v"] == pytest.approx(0.6)


def test_missing_file_fails(tmp_path):
    result = posts.run("pump_start.py", tmp_path, VDD)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_missing_column_fails(tmp_path):
    result = run(tmp_path, start_waves(RISE + [(END, 5.1)]), header="time v(vdd) v(vpp) v(xdut.pump_on)")
    assert result.returncode != 0
    assert "no column v(fwd)" in result.stderr


def test_garbled_line_fails(tmp_path):
    (tmp_path / "pump_start.txt").write_text(HEADER + "\n0 0 0 0 0\n1e-9 0.003 0.002 0.0\n")
    result = posts.run("pump_start.py", tmp_path, VDD)
    assert result.returncode != 0


def test_time_that_goes_back_fails(tmp_path):
    waves = start_waves(RISE + [(END, 5.1)])
    waves["time"][1000] = waves["time"][998]
    result = run(tmp_path, waves)
    assert result.returncode != 0
    assert "goes back" in result.stderr
