import numpy as np
import pytest

import posts

HEADER = "time v(pump_on) v(clk1) v(clkb1) v(clk2) v(clkb2) v(p1) v(p1b) v(p2) v(p2b)"
VDD = 3.0
RUNS = ((10, 100), (140, 230))
STEP = 0.02


def ramps(time, edges, ramp):
    """Level between 0 and 1 that starts low and toggles at each edge, in ns."""
    points = [0.0]
    levels = [0.0]
    for number, edge in enumerate(sorted(edges)):
        points += [edge - ramp / 2, edge + ramp / 2]
        levels += [number % 2, 1 - number % 2]
    return np.interp(time, points, levels)


def plate_edges(runs, offset, launched):
    """Edges every 5 ns while pumping, and the one launched at each stop when asked."""
    edges = []
    for start, stop in runs:
        edges += list(np.arange(start + offset, stop, 5.0))
        if launched:
            edges.append(stop + 1.0)
    return edges


def waveform(runs=RUNS, end=270, skew=(0.0, 0.0), extra=(), vdd=VDD, swap=False):
    """Ideal trapezoid plates; each clkb lags its clk by its skew, in ns, and extra edges go on clk2."""
    time = np.arange(0, end, STEP)
    pump = [edge for run in runs for edge in run]
    clk1 = plate_edges(runs, 1.0, launched=True)
    clk2 = plate_edges(runs, 3.5, launched=False) + list(extra)
    waves = {"time": time * 1e-9, "v(pump_on)": vdd * ramps(time, pump, 0.2)}
    for number, edges in enumerate((clk1, clk2), start=1):
        waves[f"v(clk{number})"] = vdd * ramps(time, edges, 1.0)
        waves[f"v(clkb{number})"] = vdd * (1 - ramps(time, np.add(edges, skew[number - 1]), 1.0))
    phase_edges = {1: plate_edges(runs, 1.0, launched=True), 2: plate_edges(runs, 3.5, launched=False)}
    for number, edges in phase_edges.items():
        waves[f"v(p{number})"] = vdd * ramps(time, edges, 0.5)
        waves[f"v(p{number}b)"] = vdd * (1 - ramps(time, edges, 0.5))
    if swap:
        waves["v(p2)"], waves["v(p2b)"] = waves["v(p2b)"], waves["v(p2)"]
    return waves


def write(folder, waves, header=HEADER):
    posts.write(folder, "osc.txt", waves, header)


def run(folder, vdd=VDD):
    return posts.run("osc.py", folder, vdd)


def figures(result):
    return posts.figures(result, ["edges_after_stop", "phase_p1b_deg", "phase_p2_deg", "phase_p2b_deg",
                                  "plate_high_min_frac", "runts", "stop_delay_ns", "stops"])


def post(tmp_path, waves):
    write(tmp_path, waves)
    return figures(run(tmp_path))


def test_clean(tmp_path):
    found = post(tmp_path, waveform())
    assert found["stops"] == 2
    assert found["runts"] == 0
    assert found["edges_after_stop"] == 1
    assert found["stop_delay_ns"] == pytest.approx(1.0, abs=1e-3)
    assert found["plate_high_min_frac"] == pytest.approx(0.5, abs=1e-3)


def test_no_launched_edge(tmp_path):
    waves = waveform()
    waves["v(clk1)"] = VDD * ramps(np.arange(0, 270, STEP), plate_edges(RUNS, 1.0, launched=False), 1.0)
    waves["v(clkb1)"] = VDD - waves["v(clk1)"]
    found = post(tmp_path, waves)
    assert found["edges_after_stop"] == 0
    assert found["stop_delay_ns"] == 0


def test_second_edge_after_stop(tmp_path):
    found = post(tmp_path, waveform(extra=[104.0]))
    assert found["edges_after_stop"] == 2
    assert found["stop_delay_ns"] == pytest.approx(4.0, abs=1e-3)


def test_runt(tmp_path):
    waves = waveform()
    pulse = (waves["time"] > 20e-9) & (waves["time"] < 27e-9)
    waves["v(clk1)"][pulse] = np.minimum(waves["v(clk1)"][pulse], 0.85 * VDD)
    found = post(tmp_path, waves)
    assert found["runts"] == 1


def test_narrow_pulse(tmp_path):
    found = post(tmp_path, waveform(extra=[180.0, 181.0]))
    assert found["runts"] == 2


def test_both_low(tmp_path):
    found = post(tmp_path, waveform(skew=(0.22, 0.0)))
    assert found["plate_high_min_frac"] == pytest.approx(0.39, abs=1e-3)


@pytest.mark.parametrize("skew", [(0.1, 0.3), (0.3, 0.1)])
def test_lower_pair(tmp_path, skew):
    found = post(tmp_path, waveform(skew=skew))
    assert found["plate_high_min_frac"] == pytest.approx(0.35, abs=1e-3)


@pytest.mark.parametrize("extra", [[104.0, 106.0], [234.0, 236.0]])
def test_worst_stop(tmp_path, extra):
    found = post(tmp_path, waveform(extra=extra))
    assert found["edges_after_stop"] == 3
    assert found["stop_delay_ns"] == pytest.approx(6.0, abs=1e-3)


def missing_file(folder):
    pass


def missing_column(folder):
    write(folder, waveform(), HEADER.replace(" v(clk2)", ""))


def garbled(folder):
    write(folder, waveform())
    lines = (folder / "osc.txt").read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    (folder / "osc.txt").write_text("\n".join(lines) + "\n")


def not_finite(folder):
    waves = waveform()
    waves["v(clkb2)"][700] = np.nan
    write(folder, waves)


def decreasing_time(folder):
    waves = waveform()
    waves["time"][[600, 601]] = waves["time"][[601, 600]]
    write(folder, waves)


def one_stop(folder):
    write(folder, waveform(runs=RUNS[:1]))


def flat_plate(folder):
    waves = waveform()
    waves["v(clk2)"] = np.zeros_like(waves["time"])
    write(folder, waves)


@pytest.mark.parametrize(
    "build", [missing_file, missing_column, garbled, not_finite, decreasing_time, one_stop, flat_plate]
)
def test_bad_file(tmp_path, build):
    build(tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_environment(tmp_path, name):
    write(tmp_path, waveform())
    if name == "SIGNOFF_DIR":
        result = run(None)
    else:
        result = run(tmp_path, vdd=None)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert name in result.stderr


def test_phases_in_quadrature(tmp_path):
    found = post(tmp_path, waveform())
    assert found["phase_p2_deg"] == pytest.approx(90, abs=1)
    assert found["phase_p1b_deg"] == pytest.approx(180, abs=1)
    assert found["phase_p2b_deg"] == pytest.approx(270, abs=1)


def test_swapped_second_phase_reads_as_lagging(tmp_path):
    found = post(tmp_path, waveform(swap=True))
    assert found["phase_p2_deg"] == pytest.approx(270, abs=1)
    assert found["phase_p2b_deg"] == pytest.approx(90, abs=1)


def test_missing_phase_column(tmp_path):
    write(tmp_path, waveform(), HEADER.replace(" v(p2b)", ""))
    result = run(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert "v(p2b)" in result.stderr


CROSS_HEADER = "time v(clk1) v(clkb1) v(clk2) v(clkb2)"
CROSS_FIGURES = ["plate_high_min_frac", "plate_high_min_frac_1", "plate_high_min_frac_2"]


def cross(folder, waves, header=CROSS_HEADER):
    posts.write(folder, "osc_cross.txt", waves, header)
    return posts.run("osc_cross.py", folder, VDD)


@pytest.mark.parametrize("skews, lower", [((0.2, 0.4), 2), ((0.4, 0.2), 1)])
def test_cross_takes_the_lower_doubler(tmp_path, skews, lower):
    # a clkb that lags by 0.2 or 0.4 of its 1 ns ramp crosses its clk at 0.4 or 0.3 of the supply
    waves = waveform(runs=((10, 190),), end=190, skew=skews)
    found = posts.figures(cross(tmp_path, waves), CROSS_FIGURES)
    assert found[f"plate_high_min_frac_{lower}"] == pytest.approx(0.3, abs=2e-3)
    assert found[f"plate_high_min_frac_{3 - lower}"] == pytest.approx(0.4, abs=2e-3)
    assert found["plate_high_min_frac"] == pytest.approx(0.3, abs=2e-3)


def test_cross_without_enough_crossings_fails(tmp_path):
    waves = waveform(runs=((10, 70),), end=190)
    result = cross(tmp_path, waves)
    assert result.returncode != 0
    assert "cross" in result.stderr


def test_cross_missing_column_fails(tmp_path):
    result = cross(tmp_path, waveform(runs=((10, 190),), end=190), header="time v(clk1) v(clkb1) v(clk2)")
    assert result.returncode != 0
    assert "no column v(clkb2)" in result.stderr


def test_cross_garbled_file_fails(tmp_path):
    (tmp_path / "osc_cross.txt").write_text(CROSS_HEADER + "\n0 0 3 0 3\n1e-9 0 3 x 3\n")
    result = posts.run("osc_cross.py", tmp_path, VDD)
    assert result.returncode != 0
