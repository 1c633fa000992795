import numpy as np
import pytest

import posts

HEADER = "time v(pump_on) v(p1) v(p2) v(q2) v(xjoin.both) v(xjoin.clr)"
VDD = 3.0
PERIOD = 30.0
STEP = 0.05
FIGURES = ["count", "joined_edges", "q2_lag_ns", "held_edges", "clear_delay_ns", "short_pulse_clears"]
FAILED = ["count", "joined_edges", "held_edges", "clear_delay_ns", "short_pulse_clears"]


def level(time, edges, ramp=0.2):
    """0 to 1 and back at each edge in turn, in ns, starting low."""
    points, levels = [0.0], [0.0]
    for number, edge in enumerate(sorted(edges)):
        points += [edge - ramp / 2, edge + ramp / 2]
        levels += [number % 2, 1 - number % 2]
    return np.interp(time, points, levels)


def phase(time, start):
    edges = np.arange(start, time[-1], PERIOD / 2)
    return level(time, edges)


def waves(join_rise=5 + 7 * PERIOD + 101, clears=(101.0, 490.0), lag=0.6, held=(), end=1200.0):
    """The bench's drive, with BOTH rising at join_rise, CLR falling and rising at clears (ns), and Q2
    following P2 by lag from BOTH's rise to the end of the first burst, plus edges at held."""
    time = np.arange(0, end, STEP)
    pump = [100.1, 400.1, 600.1, 700.1, 715.1, 1000.1]
    p2_edges = np.arange(5 + PERIOD / 4, end, PERIOD / 2)
    q2 = [edge + lag for edge in p2_edges if join_rise is not None and join_rise < edge + lag < 400]
    both = ([join_rise] + [clear + 1 for clear in clears[1:2]]) if join_rise is not None else []
    clr = [0.0] + list(clears)
    return {"time": time * 1e-9, "v(pump_on)": VDD * level(time, pump), "v(p1)": VDD * phase(time, 5),
            "v(p2)": VDD * phase(time, 5 + PERIOD / 4), "v(q2)": VDD * level(time, sorted(q2 + list(held))),
            "v(xjoin.both)": VDD * level(time, both), "v(xjoin.clr)": VDD * level(time, clr)}


def run(tmp_path, data, header=HEADER):
    posts.write(tmp_path, "join.txt", data, header)
    return posts.run("join.py", tmp_path, VDD)


def test_figures(tmp_path):
    found = posts.figures(run(tmp_path, waves()), FIGURES)
    assert found["count"] == 7
    assert found["clear_delay_ns"] == pytest.approx(89.9, abs=0.05)
    assert found["q2_lag_ns"] == pytest.approx(0.6, abs=0.01)
    assert found["held_edges"] == 0
    assert found["joined_edges"] == 5
    assert found["short_pulse_clears"] == 0


@pytest.mark.parametrize("rises, count", [(6, 6), (8, 8)])
def test_count_either_side_of_seven(tmp_path, rises, count):
    found = posts.figures(run(tmp_path, waves(join_rise=5 + rises * PERIOD + 101)), FIGURES)
    assert found["count"] == count


@pytest.mark.parametrize("delay", [24.9, 150.1])
def test_clear_just_past_each_bound(tmp_path, delay):
    found = posts.figures(run(tmp_path, waves(clears=(101.0, 400.1 + delay))), FIGURES)
    assert found["clear_delay_ns"] == pytest.approx(delay, abs=0.05)


def test_clear_within_the_short_pulse_is_counted(tmp_path):
    data = waves()
    time = data["time"] * 1e9
    data["v(xjoin.clr)"] = VDD * level(time, [0.0, 101.0, 490.0, 601.0, 712.0, 716.0])
    found = posts.figures(run(tmp_path, data), FIGURES)
    assert found["short_pulse_clears"] == 1


def test_edge_of_q2_before_the_join_is_counted(tmp_path):
    found = posts.figures(run(tmp_path, waves(held=(150.0, 160.0))), FIGURES)
    assert found["held_edges"] == 2


def test_no_join_fails(tmp_path):
    found = posts.figures(run(tmp_path, waves(join_rise=None)), FAILED)
    assert found["count"] == 0
    assert found["joined_edges"] == 0


def test_no_clear_prints_the_whole_stop(tmp_path):
    found = posts.figures(run(tmp_path, waves(clears=(101.0,))), FIGURES)
    assert found["clear_delay_ns"] == pytest.approx(199.9, abs=0.05)


def test_missing_column_fails(tmp_path):
    result = run(tmp_path, waves(), header=HEADER.replace(" v(xjoin.clr)", ""))
    assert result.returncode != 0
    assert "no column v(xjoin.clr)" in result.stderr


def test_garbled_file_fails(tmp_path):
    (tmp_path / "join.txt").write_text(HEADER + "\n0 0 0 0 0 0 0\n1e-9 0 0 x 0 0 0\n")
    result = posts.run("join.py", tmp_path, VDD)
    assert result.returncode != 0


def test_run_that_stops_early_fails(tmp_path):
    result = run(tmp_path, waves(end=900.0))
    assert result.returncode != 0
    assert "before 1000 ns" in result.stderr
