import numpy as np
import pytest

import posts

VDD = 3.0
HEADER = "time v(vpp) v(pump_on)"
FIGURES = ["trip_low_v", "trip_high_v", "hysteresis_v", "pump_on_edges"]


def follow(upper=5.09, lower=5.06, end=1900.0, start_high=True, last=None):
    """VPP as reg_static drives it: up at 5 mV/us from 4.8 V to upper, down at 0.1 mV/us to lower and up again
    to upper, then held; PUMP_ON falls at each pass of upper and rises at lower. last stops the edges after
    that many."""
    fall = (upper - 4.8) / 5e-3
    rise = fall + (upper - lower) / 1e-4
    again = rise + (upper - lower) / 1e-4
    time = np.linspace(0, end, 380001)
    vpp = np.interp(time, [0, fall, rise, again, end], [4.8, upper, lower, upper, upper])
    edges = [fall, rise, again][:last]
    level = np.zeros_like(time)
    for number, edge in enumerate(edges):
        level += np.where(time >= edge, -1.0 if number % 2 == 0 else 1.0, 0.0)
    pump_on = VDD * (1 + level) if start_high else VDD * -level
    return {"time": time * 1e-6, "v(vpp)": vpp, "v(pump_on)": pump_on}


def run(tmp_path, waves, header=HEADER, vdd=VDD):
    posts.write(tmp_path, "reg_static.txt", waves, header)
    return posts.run("reg_static.py", tmp_path, vdd)


def test_trips(tmp_path):
    found = posts.figures(run(tmp_path, follow()), FIGURES)
    assert found["trip_low_v"] == pytest.approx(5.06, abs=2e-5)
    assert found["trip_high_v"] == pytest.approx(5.09, abs=2e-5)
    assert found["hysteresis_v"] == pytest.approx(0.03, abs=4e-5)
    assert found["pump_on_edges"] == 3


@pytest.mark.parametrize("hysteresis", [0.0099, 0.0101])
def test_hysteresis_either_side_of_the_bound(tmp_path, hysteresis):
    # the row's bound is 10 mV; the figure keeps the 0.1 mV that decides it
    found = posts.figures(run(tmp_path, follow(upper=5.06 + hysteresis)), FIGURES)
    assert found["hysteresis_v"] == pytest.approx(hysteresis, abs=2e-5)


def test_chatter_at_the_lower_trip_gives_no_hysteresis(tmp_path):
    # PUMP_ON falls again 0.5 us after its rise, while VPP has moved 0.05 mV
    waves = follow(last=2)
    time = waves["time"] * 1e6
    rise = (5.09 - 4.8) / 5e-3 + 0.03 / 1e-4
    waves["v(pump_on)"] = np.where(time >= rise + 0.5, 0.0, waves["v(pump_on)"])
    waves["v(vpp)"] = np.where(time >= rise, 5.06 + (np.minimum(time, rise + 0.5) - rise) * 1e-4, waves["v(vpp)"])
    found = posts.figures(run(tmp_path, waves), FIGURES)
    assert found["hysteresis_v"] == pytest.approx(5e-5, abs=2e-5)
    assert found["pump_on_edges"] == 3


def test_no_rise_prints_zero(tmp_path):
    found = posts.figures(run(tmp_path, follow(last=1)), ["hysteresis_v", "pump_on_edges"])
    assert found["hysteresis_v"] == 0
    assert found["pump_on_edges"] == 1


def test_no_second_fall_prints_zero_and_the_lower_trip(tmp_path):
    found = posts.figures(run(tmp_path, follow(last=2)), ["trip_low_v", "hysteresis_v", "pump_on_edges"])
    assert found["hysteresis_v"] == 0
    assert found["trip_low_v"] == pytest.approx(5.06, abs=2e-5)


def test_pump_on_low_at_the_start_prints_zero(tmp_path):
    found = posts.figures(run(tmp_path, follow(start_high=False)), ["hysteresis_v", "pump_on_edges"])
    assert found["hysteresis_v"] == 0


def test_missing_file_fails(tmp_path):
    result = posts.run("reg_static.py", tmp_path, VDD)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_missing_column_fails(tmp_path):
    waves = follow()
    waves["v(cmp)"] = waves.pop("v(pump_on)")
    result = run(tmp_path, waves, header="time v(vpp) v(cmp)")
    assert result.returncode != 0
    assert "no column v(pump_on)" in result.stderr


def test_garbled_value_fails(tmp_path):
    posts.write(tmp_path, "reg_static.txt", follow(), HEADER)
    path = tmp_path / "reg_static.txt"
    lines = path.read_text().splitlines()
    lines[5] = lines[5].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = posts.run("reg_static.py", tmp_path, VDD)
    assert result.returncode != 0


def test_missing_supply_fails(tmp_path):
    result = run(tmp_path, follow(), vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
