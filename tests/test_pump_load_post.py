import numpy as np
import pytest

import posts

HEADER = ("time v(vpp) v(xdut.xreg_tap) v(xdut.xreg_cmp) v(xdut.pump_on) v(xdut.clk1) v(xdut.clk2) v(wlen) "
          "v(vdd) i(vdd)")
FIGURES = ["vpp_min_v", "vpp_max_v", "ripple_v", "noise_vpp_min_v", "noise_vpp_max_v", "noise_ripple_v",
           "hysteresis_mv", "edges_after_trip", "stop_delay_ns", "step_per_edge_mv", "wl_droop_mv", "edge_dip_mv",
           "edge_dip_all_mv", "load_bursts", "load_idd_ua", "noise_bursts", "noise_idd_ua"]
VDD = 3.0
END = 3000.0       # ns, the run's length in benches/pump_load.sp
STEP = 0.05        # ns


def load_waves(vpp_points, cmp_switches=(), plate_edges=(), wlen_rises=(), end=END, current=-10e-6):
    """A run in ns: VPP follows its (time, V) points and the tap is a quarter of it; CMP starts low and
    toggles at cmp_switches, PUMP_ON is its complement; CLK1 toggles at plate_edges; WLEN is high for
    20 ns from each of wlen_rises; VDD's source carries a steady current."""
    time = np.arange(0, end + STEP / 2, STEP)
    vpp = np.interp(time, *zip(*vpp_points))
    cmp = np.zeros_like(time)
    for moment in cmp_switches:
        cmp = np.where(time >= moment, VDD - cmp, cmp)
    clk = np.zeros_like(time)
    for moment in plate_edges:
        clk = np.where(time >= moment, VDD - clk, clk)
    wlen = np.zeros_like(time)
    for rise in wlen_rises:
        wlen[(time >= rise) & (time < rise + 20)] = VDD
    return {"time": time * 1e-9, "v(vpp)": vpp, "v(xdut.xreg_tap)": vpp / 4, "v(xdut.xreg_cmp)": cmp,
            "v(xdut.pump_on)": VDD - cmp, "v(xdut.clk1)": clk, "v(xdut.clk2)": np.zeros_like(time),
            "v(wlen)": wlen, "v(vdd)": np.full_like(time, VDD), "i(vdd)": np.full_like(time, current)}


def run(tmp_path, waves, header=HEADER):
    posts.write(tmp_path, "pump_load.txt", waves, header)
    return posts.run("pump_load.py", tmp_path, VDD)


def post(tmp_path, waves):
    return posts.figures(run(tmp_path, waves), FIGURES)


FLAT = [(0, 5.05), (END, 5.05)]


def test_extremes_of_each_window(tmp_path):
    # a spike before the load window is left out; the load window holds 5.02 and 5.09, the noise window 5.0
    # and 5.12
    points = [(0, 5.05), (200, 5.05), (210, 5.3), (220, 5.05), (500, 5.05), (510, 5.09), (520, 5.05),
              (900, 5.05), (910, 5.02), (920, 5.05), (2000, 5.05), (2010, 5.0), (2020, 5.05), (2500, 5.05),
              (2510, 5.12), (2520, 5.05), (END, 5.05)]
    found = post(tmp_path, load_waves(points))
    assert found["vpp_min_v"] == pytest.approx(5.02)
    assert found["vpp_max_v"] == pytest.approx(5.09)
    assert found["ripple_v"] == pytest.approx(0.07)
    assert found["noise_vpp_min_v"] == pytest.approx(5.0)
    assert found["noise_vpp_max_v"] == pytest.approx(5.12)
    assert found["noise_ripple_v"] == pytest.approx(0.12)
    assert found["load_idd_ua"] == pytest.approx(10)


@pytest.mark.parametrize("order", [1, -1])
def test_hysteresis_takes_the_highest_stop_and_lowest_start(tmp_path, order):
    # CMP rises (stops) at 400 and 1000 ns and falls (starts) at 700 and 1300 ns; the tap at the stops is
    # 5.08 / 4 and 5.09 / 4, at the starts 5.04 / 4 and 5.03 / 4, in either order
    highs, lows = [5.08, 5.09][::order], [5.04, 5.03][::order]
    points = [(0, 5.05), (400, highs[0]), (700, lows[0]), (1000, highs[1]), (1300, lows[1]), (END, 5.05)]
    found = post(tmp_path, load_waves(points, cmp_switches=(400, 700, 1000, 1300)))
    assert found["hysteresis_mv"] == pytest.approx(60, abs=0.1)


@pytest.mark.parametrize("order", [1, -1])
def test_edges_after_trip_takes_the_most(tmp_path, order):
    # one plate edge after the stop at 400 ns and three after the one at 1000 ns, or the other way round
    counts = [1, 3][::order]
    edges = [400 + 3 * k for k in range(1, counts[0] + 1)] + [1000 + 3 * k for k in range(1, counts[1] + 1)]
    found = post(tmp_path, load_waves(FLAT, cmp_switches=(400, 700, 1000, 1300), plate_edges=edges))
    assert found["edges_after_trip"] == 3
    assert found["stop_delay_ns"] == pytest.approx(9, abs=0.1)


def test_no_stop_in_the_load_window_fails(tmp_path):
    found = post(tmp_path, load_waves(FLAT, cmp_switches=(200, 1600)))
    assert found["edges_after_trip"] == 99
    assert found["hysteresis_mv"] == 999
    assert found["stop_delay_ns"] == 999


def test_step_per_edge_is_the_median_rise(tmp_path):
    # edges every 5 ns from 500 ns; VPP rises 3 mV at each, and 20 mV at one of them
    edges = [500 + 5 * k for k in range(9)]
    points = [(0, 5.0), (499.5, 5.0)]
    level = 5.0
    for k, edge in enumerate(edges):
        level += 0.020 if k == 4 else 0.003
        points += [(edge + 0.5, level), (edge + 4.5, level)]
    points.append((END, level))
    found = post(tmp_path, load_waves(points, plate_edges=edges))
    assert found["step_per_edge_mv"] == pytest.approx(3, abs=0.01)


def test_no_edge_fails_the_step_and_dip(tmp_path):
    found = post(tmp_path, load_waves(FLAT))
    assert found["step_per_edge_mv"] == 999
    assert found["edge_dip_mv"] == 999
    assert found["edge_dip_all_mv"] == 999


def test_word_line_droop_only_while_stopped(tmp_path):
    # WLEN rises at 550 ns with the pump stopped (VPP falls 12 mV) and at 1050 ns while it runs (VPP
    # falls 30 mV); CMP is high (stopped) from 400 to 1000 ns
    points = [(0, 5.05), (550, 5.05), (553, 5.038), (1050, 5.038), (1053, 5.008), (END, 5.008)]
    found = post(tmp_path, load_waves(points, cmp_switches=(400, 1000), wlen_rises=(550, 1050)))
    assert found["wl_droop_mv"] == pytest.approx(12, abs=0.1)


def test_dip_at_a_burst_start_and_at_a_later_edge(tmp_path):
    # a burst's first edge at 600 ns dips 2 mV; its fifth at 620 ns dips 9 mV
    edges = [600 + 5 * k for k in range(6)]
    points = [(0, 5.05), (600, 5.05), (600.5, 5.048), (601, 5.05), (620, 5.05), (620.5, 5.041), (621, 5.05),
              (END, 5.05)]
    found = post(tmp_path, load_waves(points, plate_edges=edges))
    assert found["edge_dip_mv"] == pytest.approx(2, abs=0.05)
    assert found["edge_dip_all_mv"] == pytest.approx(9, abs=0.05)


def test_short_run_fails(tmp_path):
    result = run(tmp_path, load_waves(FLAT, end=2500))
    assert result.returncode != 0
    assert "does not span" in result.stderr


def test_missing_column_fails(tmp_path):
    waves = load_waves(FLAT)
    waves["v(wl0)"] = waves.pop("v(wlen)")
    result = run(tmp_path, waves, header=HEADER.replace("v(wlen) ", "v(wl0) "))
    assert result.returncode != 0
    assert "v(wlen)" in result.stderr


def test_missing_waves_fail(tmp_path):
    result = posts.run("pump_load.py", tmp_path, VDD)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "pump_load.txt").write_text(HEADER + "\n0 5.05 1.26 0 3 0 0 0 3 x\n")
    result = posts.run("pump_load.py", tmp_path, VDD)
    assert result.returncode != 0
