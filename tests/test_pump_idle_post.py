import numpy as np
import pytest

import posts

HEADER = "time v(vpp) v(xdut.pump_on) v(xdut.clk1) v(xdut.clk2) i(vdd)"
FIGURES = ["idd_ua", "quiet_ua", "cycle_us", "burst_ns", "burst_edges", "tail_pc", "vpp_start_v", "vpp_end_v",
           "vpp_peak_v", "droop_mv_us"]
VDD = 3.0
STEP = 0.1         # ns
BURST_UA, QUIET_UA = 400.0, 4.0


def idle_waves(bursts, end=3000.0):
    """A run in ns: PUMP_ON is high over each (start, stop) of bursts, VDD's source gives BURST_UA then
    and QUIET_UA otherwise, CLK1 toggles every 5 ns within a burst, and VPP rises 15 mV over each burst
    and falls 15 mV between bursts."""
    time = np.arange(0, end + STEP / 2, STEP)
    pump_on = np.zeros_like(time)
    clk = np.zeros_like(time)
    points = [(0.0, 5.05)]
    for start, stop in bursts:
        pump_on[(time >= start) & (time < stop)] = VDD
        for edge in np.arange(start + 2.5, stop, 5.0):
            clk = np.where(time >= edge, VDD - clk, clk)
        points += [(start, 5.045), (stop, 5.06)]
    points.append((end, 5.045))
    current = np.where(pump_on > 0, -BURST_UA, -QUIET_UA) * 1e-6
    return {"time": time * 1e-9, "v(vpp)": np.interp(time, *zip(*points)), "v(xdut.pump_on)": pump_on,
            "v(xdut.clk1)": clk, "v(xdut.clk2)": np.zeros_like(time), "i(vdd)": current}


def run(tmp_path, waves, header=HEADER):
    posts.write(tmp_path, "pump_idle.txt", waves, header)
    return posts.run("pump_idle.py", tmp_path, VDD)


def test_mean_over_the_second_cycle(tmp_path):
    # the first burst is 100 ns long and is left out; the cycle from 1100 to 2100 ns holds one of 50 ns
    found = posts.figures(run(tmp_path, idle_waves([(100, 200), (1100, 1150), (2100, 2150)])), FIGURES)
    assert found["cycle_us"] == pytest.approx(1.0, abs=1e-4)
    assert found["burst_ns"] == pytest.approx(50, abs=0.2)
    assert found["idd_ua"] == pytest.approx(QUIET_UA + (BURST_UA - QUIET_UA) * 50 / 1000, rel=2e-3)
    assert found["quiet_ua"] == pytest.approx(QUIET_UA, rel=1e-3)
    assert found["tail_pc"] == pytest.approx(QUIET_UA * 150e-3, abs=0.01)
    assert found["burst_edges"] == 10
    assert found["vpp_start_v"] == pytest.approx(5.045, abs=1e-4)
    assert found["vpp_peak_v"] == pytest.approx(5.06, abs=1e-4)
    assert found["droop_mv_us"] == pytest.approx(15 / 0.95, rel=1e-2)


@pytest.mark.parametrize("bursts", [[(100, 200)], [(100, 200), (1100, 1150)]])
def test_fewer_than_three_bursts_fail(tmp_path, bursts):
    result = run(tmp_path, idle_waves(bursts))
    assert result.returncode == 0, result.stderr
    assert "idd_ua = 999.0" in result.stdout


def test_next_start_within_the_tail_fails(tmp_path):
    # the third burst starts 100 ns after the second stops, inside the 150 ns tail
    result = run(tmp_path, idle_waves([(100, 200), (1100, 1150), (1250, 1300)]))
    assert result.returncode == 0, result.stderr
    assert "idd_ua = 999.0" in result.stdout


def test_missing_column_fails(tmp_path):
    waves = idle_waves([(100, 200), (1100, 1150), (2100, 2150)])
    waves["v(pump_on)"] = waves.pop("v(xdut.pump_on)")
    result = run(tmp_path, waves, header=HEADER.replace("v(xdut.pump_on)", "v(pump_on)"))
    assert result.returncode != 0
    assert "v(xdut.pump_on)" in result.stderr


def test_missing_waves_fail(tmp_path):
    result = posts.run("pump_idle.py", tmp_path, VDD)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "pump_idle.txt").write_text(HEADER + "\n0 5.05 0 0 zero -4e-6\n")
    result = posts.run("pump_idle.py", tmp_path, VDD)
    assert result.returncode != 0
