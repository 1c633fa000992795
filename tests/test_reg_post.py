import numpy as np
import pytest

import posts

VDD = 3.0
TRIP_HEADER = "time v(vpp) v(pump_on) v(xdut.tap)"
TRIP_FIGURES = ["hysteresis_v", "pump_on_edges", "tap_high_v", "tap_low_v", "trip_high_v", "trip_low_v"]
FAILED_TRIP = ["hysteresis_v", "pump_on_edges", "trip_high_v", "trip_low_v"]
LOOP_HEADER = "time v(vpp) v(xreg.tap) v(xreg.cmp) v(pump_on) v(clk1) v(clk2)"
T1 = 7.5           # us, as in benches/reg_loop.py


def step(time, edges, width=1e-3):
    """0 to 1 and back at each edge in turn, starting low."""
    level = np.zeros_like(time)
    for number, edge in enumerate(sorted(edges)):
        ramp = np.clip((time - edge) / width + 0.5, 0, 1)
        level += ramp if number % 2 == 0 else -ramp
    return level


def ramp_waves(upper=5.12, lower=5.08, extra=(), start_low=False):
    """VPP from 4.6 V up to 5.6 V at 26 us and back; PUMP_ON falls at upper and rises at lower (in V)."""
    time = np.linspace(0, 53, 53001)
    vpp = np.interp(time, [0, 26, 27, 53], [4.6, 5.6, 5.6, 4.6])
    edges = []
    if upper is not None:
        edges.append(np.interp(upper, vpp[:26001], time[:26001]))
    if lower is not None:
        edges.append(np.interp(-lower, -vpp[27000:], time[27000:]))
    edges += list(extra)
    pump_on = VDD * (1 - step(time, edges)) if not start_low else VDD * step(time, edges)
    return {"time": time * 1e-6, "v(vpp)": vpp, "v(pump_on)": pump_on, "v(xdut.tap)": vpp / 4}


def trip(tmp_path, waves, header=TRIP_HEADER):
    posts.write(tmp_path, "reg_trip.txt", waves, header)
    return posts.run("reg_trip.py", tmp_path, VDD)


def test_trips(tmp_path):
    found = posts.figures(trip(tmp_path, ramp_waves()), TRIP_FIGURES)
    assert found["trip_high_v"] == pytest.approx(5.12, abs=2e-4)
    assert found["trip_low_v"] == pytest.approx(5.08, abs=2e-4)
    assert found["hysteresis_v"] == pytest.approx(0.04, abs=4e-4)
    assert found["tap_high_v"] == pytest.approx(1.28, abs=1e-4)
    assert found["pump_on_edges"] == 2


@pytest.mark.parametrize("upper, lower", [(5.30, 5.02), (5.02, 4.98)])
def test_trips_far_from_centre(tmp_path, upper, lower):
    found = posts.figures(trip(tmp_path, ramp_waves(upper, lower)), TRIP_FIGURES)
    assert found["trip_high_v"] == pytest.approx(upper, abs=2e-4)
    assert found["trip_low_v"] == pytest.approx(lower, abs=2e-4)


def test_no_upper_trip_fails_every_row(tmp_path):
    # PUMP_ON never falls: the ramp's top, bottom and span, which fail their rows
    found = posts.figures(trip(tmp_path, ramp_waves(None, None)), FAILED_TRIP)
    assert found["trip_high_v"] == pytest.approx(5.6)
    assert found["trip_low_v"] == pytest.approx(4.6)
    assert found["hysteresis_v"] == pytest.approx(1.0)


def test_no_lower_trip(tmp_path):
    found = posts.figures(trip(tmp_path, ramp_waves(5.12, None)), FAILED_TRIP)
    assert found["trip_low_v"] == pytest.approx(4.6)
    assert found["hysteresis_v"] == pytest.approx(1.0)


def test_low_at_start_fails(tmp_path):
    # PUMP_ON low with VPP at 4.6 V: the comparator's sense is wrong, and no trip stands
    found = posts.figures(trip(tmp_path, ramp_waves(start_low=True)), FAILED_TRIP)
    assert found["trip_high_v"] == pytest.approx(5.6)


def test_chatter_is_counted(tmp_path):
    found = posts.figures(trip(tmp_path, ramp_waves(extra=(12.0, 12.5))), TRIP_FIGURES)
    assert found["pump_on_edges"] == 4


def test_missing_tap_column_fails(tmp_path):
    result = trip(tmp_path, ramp_waves(), header="time v(vpp) v(pump_on)")
    assert result.returncode != 0
    assert "no column v(xdut.tap)" in result.stderr


def test_garbled_trip_file_fails(tmp_path):
    (tmp_path / "reg_trip.txt").write_text(TRIP_HEADER + "\n0 4.6 3.0\n1e-6 4.7 3.0 1.17\n")
    result = posts.run("reg_trip.py", tmp_path, VDD)
    assert result.returncode != 0


def loop_waves(cross=7.7, stop_after=2.0, spacing=5.0, level=1.28, trip=True, stop=True, reach=None):
    """A loop run in us, with times after the crossing in ns: plates every spacing ns from T1 until
    stop_after ns past the crossing, PUMP_ON falling stop_after ns past it; the tap rises through level
    at cross, or only up to reach when that is given."""
    time = np.concatenate([np.linspace(0, T1, 7501)[:-1], np.linspace(T1, 7.9, 40001)])
    after = [1.26, level, level + 0.05] if reach is None else [1.26, reach, reach]
    tap = np.where(time < T1, np.interp(time, [0, 6, 7, 7.5], [1.26, 1.30, 1.26, 1.26]),
                   np.interp(time, [T1, cross, 7.9], after))
    cmp_edges = [np.interp(level, tap[time < 6.5], time[time < 6.5])] if trip else []
    cmp_edges += [6.8] if trip else []
    end = cross + stop_after * 1e-3
    plates = np.arange(T1 + 0.001, end if stop else 7.9, spacing * 1e-3)
    pump_on = VDD * (step(time, [T1, end] if stop else [T1]))
    clk = VDD * step(time, plates)
    return {"time": time * 1e-6, "v(vpp)": 4 * tap, "v(xreg.tap)": tap, "v(xreg.cmp)": VDD * step(time, cmp_edges),
            "v(pump_on)": pump_on, "v(clk1)": clk, "v(clk2)": clk}


def loop(tmp_path, waves, header=LOOP_HEADER):
    posts.write(tmp_path, "reg_loop.txt", waves, header)
    return posts.run("reg_loop.py", tmp_path, VDD)


LOOP_FIGURES = ["edges_after_trip", "loop_delay_ns", "tap_trip_v", "vpp_at_crossing_v", "vpp_peak_v"]


def test_one_edge_after_the_crossing(tmp_path):
    # plates at 0.001 us past T1 and every 5 ns: the one at 7.701 us is the only one after the crossing
    waves = loop_waves(cross=7.6995, stop_after=3.0)
    waves["v(clk2)"] = np.zeros_like(waves["time"])
    found = posts.figures(loop(tmp_path, waves), LOOP_FIGURES)
    assert found["edges_after_trip"] == 1
    assert found["tap_trip_v"] == pytest.approx(1.28, abs=1e-4)
    assert found["loop_delay_ns"] == pytest.approx(3.0, abs=0.01)


def test_two_edges_after_the_crossing(tmp_path):
    # the same edge on CLK1 and on CLK2, one past the row's bound
    found = posts.figures(loop(tmp_path, loop_waves(cross=7.6995, stop_after=3.0)), LOOP_FIGURES)
    assert found["edges_after_trip"] == 2


def test_late_stop_counts_more_edges(tmp_path):
    found = posts.figures(loop(tmp_path, loop_waves(cross=7.6995, stop_after=12.0)), LOOP_FIGURES)
    assert found["edges_after_trip"] == 6
    assert found["loop_delay_ns"] == pytest.approx(12.0, abs=0.01)


def test_delay_runs_to_the_last_edge_when_it_is_later(tmp_path):
    waves = loop_waves(cross=7.6995, stop_after=3.0)
    time = waves["time"] * 1e6
    waves["v(clk2)"] = VDD * step(time, list(np.arange(T1 + 0.001, 7.7, 5e-3)) + [7.7035, 7.7045])
    found = posts.figures(loop(tmp_path, waves), LOOP_FIGURES)
    assert found["loop_delay_ns"] == pytest.approx(5.0, abs=0.01)


def test_no_stop_fails(tmp_path):
    found = posts.figures(loop(tmp_path, loop_waves(stop=False)), LOOP_FIGURES)
    assert found["edges_after_trip"] == 99
    assert found["loop_delay_ns"] == pytest.approx(400.0, abs=0.1)


def test_no_crossing_fails(tmp_path):
    found = posts.figures(loop(tmp_path, loop_waves(reach=1.27)), ["edges_after_trip", "loop_delay_ns", "tap_trip_v"])
    assert found["edges_after_trip"] == 99


def test_no_trip_before_t1_fails(tmp_path):
    found = posts.figures(loop(tmp_path, loop_waves(trip=False)), ["edges_after_trip", "loop_delay_ns"])
    assert found["edges_after_trip"] == 99


def test_missing_plate_column_fails(tmp_path):
    result = loop(tmp_path, loop_waves(), header="time v(vpp) v(xreg.tap) v(xreg.cmp) v(pump_on) v(clk1)")
    assert result.returncode != 0
    assert "no column v(clk2)" in result.stderr


def test_run_that_stops_before_t1_fails(tmp_path):
    waves = {name: values[:7000] for name, values in loop_waves().items()}
    result = loop(tmp_path, waves)
    assert result.returncode != 0
    assert "T1" in result.stderr
