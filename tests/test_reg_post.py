import numpy as np
import pytest

import posts

VDD = 3.0
TRIP_HEADER = "time v(vpp) v(pump_on) v(xdut.tap) v(xdut.cmp) v(xdut.xa)"
TRIP_FIGURES = ["hysteresis_v", "pump_on_edges", "tap_high_v", "tap_low_v", "trip_high_v", "trip_low_v",
                "cmp_delay_ns", "tap_slope_mv_ns", "xa_swing_mv"]
FAILED_TRIP = ["hysteresis_v", "pump_on_edges", "trip_high_v", "trip_low_v", "cmp_delay_ns"]
FAST = 177.0       # us, the fast ramp's start in benches/reg_trip.py
LOOP_HEADER = "time v(vpp) v(xreg.tap) v(xreg.cmp) v(pump_on) v(clk1) v(clk2) i(vjoin) i(vclk)"
T1 = 14.5          # us, as in benches/reg_loop.py
JOIN_STATIC, JOIN_RUNNING = 0.01e-6, 30e-6       # the supply currents that loop_waves draws, in A
CLOCKS_STATIC, CLOCKS_RUNNING = 0.02e-6, 400e-6


def step(time, edges, width=1e-3):
    """0 to 1 and back at each edge in turn, starting low."""
    level = np.zeros_like(time)
    for number, edge in enumerate(sorted(edges)):
        ramp = np.clip((time - edge) / width + 0.5, 0, 1)
        level += ramp if number % 2 == 0 else -ramp
    return level


def ramp_waves(upper=5.12, lower=5.08, extra=(), start_low=False, delay=20.0, fast_to=5.5):
    """VPP from 4.6 V up to 5.6 V at 86 us and back by 173 us, PUMP_ON falling at upper and rising at lower
    (in V); then VPP from 4.8 V at 177 us at 4 mV/ns up to fast_to, and CMP rising delay ns after the tap
    passes upper / 4, while XA falls 1 mV/ns from 2 V."""
    slow = np.linspace(0, 173, 17301)
    fast = np.linspace(173.001, 177.4, 44000)
    time = np.concatenate([slow, fast])
    vpp = np.interp(time, [0, 86, 87, 173, 175, 177, FAST + (fast_to - 4.8) / 4, 177.4],
                    [4.6, 5.6, 5.6, 4.6, 4.8, 4.8, fast_to, fast_to])
    edges = []
    if upper is not None:
        edges.append(np.interp(upper, vpp[:8601], time[:8601]))
    if lower is not None:
        edges.append(np.interp(-lower, -vpp[8700:17301], time[8700:17301]))
    edges += list(extra)
    pump_on = VDD * (1 - step(time, edges)) if not start_low else VDD * step(time, edges)
    crossing = FAST + ((upper or 5.12) - 4.8) / 4
    rise = [crossing + delay * 1e-3] if delay is not None and fast_to > (upper or 5.12) else []
    cmp = VDD * step(time, rise)
    xa = np.where(time < crossing, 2.0, 2.0 - (time - crossing) * 1e3 * 1e-3)
    return {"time": time * 1e-6, "v(vpp)": vpp, "v(pump_on)": pump_on, "v(xdut.tap)": vpp / 4,
            "v(xdut.cmp)": cmp, "v(xdut.xa)": xa}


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
    assert found["cmp_delay_ns"] == pytest.approx(20.0, abs=0.05)
    assert found["tap_slope_mv_ns"] == pytest.approx(1.0, rel=1e-3)
    assert found["xa_swing_mv"] == pytest.approx(20.0, abs=0.1)


def test_edges_of_the_fast_ramp_are_not_chatter(tmp_path):
    waves = ramp_waves()
    time = waves["time"] * 1e6
    waves["v(pump_on)"] = np.where(time > 177.2, 0.0, waves["v(pump_on)"])
    found = posts.figures(trip(tmp_path, waves), TRIP_FIGURES)
    assert found["pump_on_edges"] == 2


def test_no_rise_of_cmp_prints_the_fast_window(tmp_path):
    found = posts.figures(trip(tmp_path, ramp_waves(delay=None)), ["hysteresis_v", "pump_on_edges", "tap_high_v",
                                                                   "tap_low_v", "trip_high_v", "trip_low_v",
                                                                   "cmp_delay_ns"])
    assert found["cmp_delay_ns"] == pytest.approx(400.0)


def test_fast_ramp_that_stops_short_prints_the_fast_window(tmp_path):
    found = posts.figures(trip(tmp_path, ramp_waves(fast_to=5.1)), ["hysteresis_v", "pump_on_edges", "tap_high_v",
                                                                    "tap_low_v", "trip_high_v", "trip_low_v",
                                                                    "cmp_delay_ns"])
    assert found["cmp_delay_ns"] == pytest.approx(400.0)


def test_run_without_the_fast_ramp_fails(tmp_path):
    waves = {name: values[:17301] for name, values in ramp_waves().items()}
    result = trip(tmp_path, waves)
    assert result.returncode != 0
    assert "fast ramp" in result.stderr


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
    found = posts.figures(trip(tmp_path, ramp_waves(5.12, None)), FAILED_TRIP + ["tap_slope_mv_ns", "xa_swing_mv"])
    assert found["trip_low_v"] == pytest.approx(4.6)
    assert found["hysteresis_v"] == pytest.approx(1.0)


def test_low_at_start_fails(tmp_path):
    # PUMP_ON low with VPP at 4.6 V: the comparator's sense is wrong, and no trip stands
    found = posts.figures(trip(tmp_path, ramp_waves(start_low=True)), FAILED_TRIP)
    assert found["trip_high_v"] == pytest.approx(5.6)


def test_chatter_is_counted(tmp_path):
    found = posts.figures(trip(tmp_path, ramp_waves(extra=(46.0, 46.5))), TRIP_FIGURES)
    assert found["pump_on_edges"] == 4


def test_missing_tap_column_fails(tmp_path):
    result = trip(tmp_path, ramp_waves(), header="time v(vpp) v(pump_on) v(xdut.cmp) v(xdut.xa)")
    assert result.returncode != 0
    assert "no column v(xdut.tap)" in result.stderr


def test_garbled_trip_file_fails(tmp_path):
    (tmp_path / "reg_trip.txt").write_text(TRIP_HEADER + "\n0 4.6 3.0 1.15 0 2\n1e-6 4.7 3.0 1.17 0\n")
    result = posts.run("reg_trip.py", tmp_path, VDD)
    assert result.returncode != 0


def test_repeated_time_is_read_once(tmp_path):
    waves = ramp_waves()
    waves = {name: np.insert(values, 1000, values[1000]) for name, values in waves.items()}
    found = posts.figures(trip(tmp_path, waves), TRIP_FIGURES)
    assert found["trip_high_v"] == pytest.approx(5.12, abs=1e-3)


def test_time_that_goes_back_fails(tmp_path):
    waves = ramp_waves()
    waves["time"] = waves["time"].copy()
    waves["time"][1000] = waves["time"][998]
    result = trip(tmp_path, waves)
    assert result.returncode != 0
    assert "goes back" in result.stderr

BURST = (1, 3.0, 1.29, 1.265)


def loop_waves(bursts=(BURST,) * 4, level=1.28, low=1.27):
    """A loop run in us, whole bursts as given and part of one more. Burst k starts at T1 + 0.5k us + 0.5 ns,
    its plates on CLK1 come every 5 ns from 1 ns after the start, and the tap crosses level 100.5 ns after
    the start. A burst is (plate edges after the crossing, ns from the crossing to PUMP_ON's fall, the tap
    there at its peak, the tap at the next burst's first plate); the tap passes low 50.5 ns before the
    next start. VPP is four times the tap. Each supply draws its static current, and its running current
    on top while PUMP_ON is high."""
    starts = T1 + 0.0005 + 0.5 * np.arange(len(bursts) + 1)
    end = starts[-1] + 0.2
    time = np.concatenate([np.linspace(0, T1, 13001)[:-1], np.linspace(T1, end, round((end - T1) * 1e4) + 1)])
    points = [(0, 1.26), (6, 1.30), (12, 1.26), (T1, 1.26)]
    plates, pump_edges = [], []
    bottom = 1.265
    for start, burst in zip(starts, list(bursts) + [None]):
        cross = start + 0.1005
        points += [(start + 0.001, bottom), (cross, level)]
        pump_edges.append(start)
        if burst is None:
            points.append((end, level + 0.005))
            plates += list(np.arange(start + 0.001, end, 0.005))
            break
        edges, stop, peak, bottom = burst
        plates += list(start + 0.001 + 0.005 * np.arange(20 + edges))
        points += [(cross + stop * 1e-3, peak), (start + 0.4495, low)]
        pump_edges.append(cross + stop * 1e-3)

    tap = np.interp(time, *zip(*points))
    cmp_edges = [6 * (level - 1.26) / 0.04, 6 + 6 * (1.30 - low) / 0.04]
    pump_on = step(time, pump_edges)
    return {"time": time * 1e-6, "v(vpp)": 4 * tap, "v(xreg.tap)": tap, "v(xreg.cmp)": VDD * step(time, cmp_edges),
            "v(pump_on)": VDD * pump_on, "v(clk1)": VDD * step(time, plates), "v(clk2)": np.zeros_like(time),
            "i(vjoin)": -(JOIN_STATIC + JOIN_RUNNING * pump_on), "i(vclk)": -(CLOCKS_STATIC + CLOCKS_RUNNING * pump_on)}


def loop(tmp_path, waves, header=LOOP_HEADER):
    posts.write(tmp_path, "reg_loop.txt", waves, header)
    return posts.run("reg_loop.py", tmp_path, VDD)


CURRENTS = ["join_static_ua", "join_running_ua", "clocks_static_ua", "clocks_running_ua"]
LOOP_FIGURES = ["bursts", "burst_pp_v", "edges_after_trip", "loop_delay_ns", "pp_edges", "pp_start_delay_ns",
                "pp_start_droop_mv", "pp_vpp_at_crossing_v", "pp_pump_on_edges", "tap_trip_low_v", "tap_trip_v",
                "vpp_at_crossing_v", "vpp_peak_v", "vpp_least_v"] + CURRENTS
FAILED_LOOP = ["bursts", "burst_pp_v", "edges_after_trip", "loop_delay_ns", "tap_trip_low_v", "tap_trip_v",
               "vpp_peak_v", "vpp_least_v"] + CURRENTS


def test_four_bursts(tmp_path):
    found = posts.figures(loop(tmp_path, loop_waves()), LOOP_FIGURES)
    assert found["bursts"] == 4
    assert found["tap_trip_v"] == pytest.approx(1.28, abs=1e-4)
    assert found["tap_trip_low_v"] == pytest.approx(1.27, abs=1e-4)
    assert found["edges_after_trip"] == 1
    assert found["loop_delay_ns"] == pytest.approx(3.0, abs=0.01)
    assert found["vpp_at_crossing_v"] == pytest.approx(5.12, abs=1e-4)
    assert found["vpp_peak_v"] == pytest.approx(5.16, abs=1e-4)
    assert found["burst_pp_v"] == pytest.approx(0.10, abs=1e-4)
    assert found["pp_edges"] == 2
    assert found["pp_start_delay_ns"] == pytest.approx(51.5, abs=0.2)
    assert found["pp_start_droop_mv"] == pytest.approx(20.0, abs=0.1)
    assert found["vpp_least_v"] == pytest.approx(5.06, abs=1e-4)
    assert found["pp_pump_on_edges"] == 2


@pytest.mark.parametrize("edges, both_plates, counted", [(1, False, 1), (2, False, 2), (1, True, 2)])
def test_edges_at_the_bound(tmp_path, edges, both_plates, counted):
    waves = loop_waves(((edges, 3.0, 1.29, 1.265),) * 4)
    if both_plates:
        waves["v(clk2)"] = waves["v(clk1)"]
    assert posts.figures(loop(tmp_path, waves), LOOP_FIGURES)["edges_after_trip"] == counted


def test_delay_runs_to_the_last_edge_when_it_is_later(tmp_path):
    # three edges 0.5, 5.5 and 10.5 ns after the crossing, PUMP_ON's fall at 3 ns
    found = posts.figures(loop(tmp_path, loop_waves(((3, 3.0, 1.29, 1.265),) * 4)), LOOP_FIGURES)
    assert found["loop_delay_ns"] == pytest.approx(10.5, abs=0.01)


def test_ripple_just_over_the_bound(tmp_path):
    found = posts.figures(loop(tmp_path, loop_waves((BURST,) * 3 + ((1, 3.0, 1.302625, 1.265),))), LOOP_FIGURES)
    assert found["burst_pp_v"] == pytest.approx(0.1505, abs=1e-4)
    assert found["burst_pp_v"] > 0.15


@pytest.mark.parametrize("order", [(0, 1, 2, 3), (3, 2, 1, 0), (1, 0, 3, 2), (2, 3, 0, 1)])
def test_worst_of_each_figure(tmp_path, order):
    # the most edges, the longest delay, the highest peak and the largest ripple each in a burst of its own,
    # and each of them first in one order and last in another
    bursts = [(3, 12.0, 1.29, 1.265), (1, 20.0, 1.29, 1.265), (1, 3.0, 1.30, 1.268), (2, 3.0, 1.295, 1.26)]
    found = posts.figures(loop(tmp_path, loop_waves([bursts[k] for k in order])), LOOP_FIGURES)
    assert found["edges_after_trip"] == 3
    assert found["loop_delay_ns"] == pytest.approx(20.0, abs=0.01)
    assert found["vpp_peak_v"] == pytest.approx(5.20, abs=1e-4)
    assert found["burst_pp_v"] == pytest.approx(0.14, abs=1e-4)
    assert found["pp_edges"] == 3
    assert found["pp_start_droop_mv"] == pytest.approx(40.0, abs=0.1)
    assert found["vpp_least_v"] == pytest.approx(5.04, abs=1e-4)


def test_three_bursts_fail(tmp_path):
    found = posts.figures(loop(tmp_path, loop_waves((BURST,) * 3)), FAILED_LOOP)
    assert found["bursts"] == 3
    assert found["edges_after_trip"] == 99
    assert found["loop_delay_ns"] == pytest.approx(1700.5, abs=0.1)
    assert found["burst_pp_v"] == 9.99
    assert found["vpp_peak_v"] == pytest.approx(5.16, abs=1e-4)
    assert found["vpp_least_v"] == 0


def test_no_stop_fails(tmp_path):
    waves = loop_waves()
    waves["v(pump_on)"] = VDD * step(waves["time"] * 1e6, [T1 + 0.0005])
    found = posts.figures(loop(tmp_path, waves), FAILED_LOOP)
    assert found["bursts"] == 0
    assert found["edges_after_trip"] == 99
    assert found["loop_delay_ns"] == pytest.approx(2200.5, abs=0.1)


def test_no_crossing_fails(tmp_path):
    waves = loop_waves()
    waves["v(xreg.tap)"] = np.minimum(waves["v(xreg.tap)"], 1.279)
    found = posts.figures(loop(tmp_path, waves), FAILED_LOOP)
    assert found["edges_after_trip"] == 99
    assert found["burst_pp_v"] == 9.99


@pytest.mark.parametrize("cmp_edges, levels", [([], []), ([3.0], ["tap_trip_v"])])
def test_no_trip_before_t1_fails(tmp_path, cmp_edges, levels):
    waves = loop_waves()
    waves["v(xreg.cmp)"] = VDD * step(waves["time"] * 1e6, cmp_edges)
    found = posts.figures(loop(tmp_path, waves), ["bursts", "burst_pp_v", "edges_after_trip", "loop_delay_ns",
                                                  "vpp_peak_v", "vpp_least_v"] + levels + CURRENTS)
    assert found["edges_after_trip"] == 99
    assert found["vpp_peak_v"] == pytest.approx(5.16, abs=1e-4)


def test_missing_plate_column_fails(tmp_path):
    result = loop(tmp_path, loop_waves(), header="time v(vpp) v(xreg.tap) v(xreg.cmp) v(pump_on) v(clk1)")
    assert result.returncode != 0
    assert "no column v(clk2)" in result.stderr


def test_garbled_loop_file_fails(tmp_path):
    (tmp_path / "reg_loop.txt").write_text(LOOP_HEADER + "\n0 5.04 1.26 0 0 0 0\n1e-9 5.04 1.26 0 0\n")
    result = posts.run("reg_loop.py", tmp_path, VDD)
    assert result.returncode != 0


def test_run_that_stops_before_t1_fails(tmp_path):
    waves = {name: values[:12000] for name, values in loop_waves().items()}
    result = loop(tmp_path, waves)
    assert result.returncode != 0
    assert "T1" in result.stderr


def test_least_just_under_the_bound(tmp_path):
    # the third burst's bottom at 1.2030 V on the tap puts VPP 0.4 mV under 4.8124 V
    bursts = [BURST, BURST, (1, 3.0, 1.29, 1.2030), BURST]
    found = posts.figures(loop(tmp_path, loop_waves(bursts)), LOOP_FIGURES)
    assert found["vpp_least_v"] == pytest.approx(4.812, abs=1e-4)
    assert found["vpp_least_v"] < 4.8124


def test_chatter_of_pump_on_starts_no_burst(tmp_path):
    # PUMP_ON falls and rises again 20 ns after each burst's crossing, and rises twice more before the
    # tap has passed down through the lower level: the bursts stay whole and their edges are counted
    waves = loop_waves()
    time = waves["time"] * 1e6
    starts = T1 + 0.0005 + 0.5 * np.arange(5)
    extra = []
    for start in starts[:4]:
        cross = start + 0.1005
        extra += [cross + 0.020, cross + 0.025, cross + 0.030, cross + 0.040]
    edges = sorted(list(starts) + [start + 0.1005 + 0.003 for start in starts[:4]] + extra)
    waves["v(pump_on)"] = VDD * step(time, edges)
    found = posts.figures(loop(tmp_path, waves), LOOP_FIGURES)
    assert found["bursts"] == 4
    assert found["pp_pump_on_edges"] == 6
    assert found["burst_pp_v"] == pytest.approx(0.10, abs=1e-4)


def test_currents(tmp_path):
    found = posts.figures(loop(tmp_path, loop_waves()), LOOP_FIGURES)
    assert found["join_static_ua"] == pytest.approx(JOIN_STATIC * 1e6, abs=1e-4)
    assert found["clocks_static_ua"] == pytest.approx(CLOCKS_STATIC * 1e6, abs=1e-4)
    # PUMP_ON's edges are 1 ns ramps, over which the running current is part drawn
    assert found["join_running_ua"] == pytest.approx((JOIN_STATIC + JOIN_RUNNING) * 1e6, rel=0.01)
    assert found["clocks_running_ua"] == pytest.approx((CLOCKS_STATIC + CLOCKS_RUNNING) * 1e6, rel=0.01)


def test_one_microampere_more_from_the_rule(tmp_path):
    plain = posts.figures(loop(tmp_path, loop_waves()), LOOP_FIGURES)
    waves = loop_waves()
    waves["i(vjoin)"] = waves["i(vjoin)"] - 1e-6
    more = posts.figures(loop(tmp_path, waves), LOOP_FIGURES)
    for kind in ("static", "running"):
        assert more[f"join_{kind}_ua"] - plain[f"join_{kind}_ua"] == pytest.approx(1.0, abs=1e-3)
        assert more[f"clocks_{kind}_ua"] == plain[f"clocks_{kind}_ua"]


def test_pump_on_never_high_fails(tmp_path):
    waves = loop_waves()
    waves["v(pump_on)"] = np.zeros_like(waves["time"])
    found = posts.figures(loop(tmp_path, waves), FAILED_LOOP)
    assert found["bursts"] == 0
    assert found["join_running_ua"] == 99.99
    assert found["clocks_running_ua"] == 99.99


def test_missing_current_column_fails(tmp_path):
    header = LOOP_HEADER.replace(" i(vjoin)", "")
    result = loop(tmp_path, loop_waves(), header=header)
    assert result.returncode != 0
    assert "no column i(vjoin)" in result.stderr
