import numpy as np
import pytest

import posts

HEADER = "time v(vppa) v(ca1) v(cab1) v(ca2) v(cab2)"
VDD = 3.6
STEP = 0.02       # ns
LOAD_MV = 0.75    # the load's fall over the 3 ns window, 4 uA on 16 pF, which the script takes off


def waveform(dips=(), default=0.0, end=500.0):
    """Plates that each rise every 20 ns from 410 ns, in turn 5 ns apart; VPP dips at each edge, then steps.

    dips gives the dip in mV at each edge in order; edges past its end dip by default.
    """
    time = np.arange(0, end, STEP)
    edges = np.arange(410.0, end - 3.0, 5.0)
    vpp = np.full_like(time, 5.1)
    for number, edge in enumerate(edges):
        dip = (dips[number] if number < len(dips) else default) * 1e-3
        vpp -= dip * np.clip((time - edge) / 0.5, 0, 1)
        vpp += (dip + 0.02) * np.clip((time - edge - 0.5) / 0.5, 0, 1)
    waves = {"time": time * 1e-9, "v(vppa)": vpp}
    for index, name in enumerate(("v(ca1)", "v(ca2)", "v(cab1)", "v(cab2)")):
        rises = edges[index::4]
        level = np.zeros_like(time)
        for rise in rises:
            level += np.clip((time - rise + 0.25) / 0.5, 0, 1) - np.clip((time - rise - 9.75) / 0.5, 0, 1)
        waves[name] = VDD * level
    return waves


def post(tmp_path, waves, header=HEADER, vdd=VDD):
    posts.write(tmp_path, "doubler.txt", waves, header)
    return posts.run("doubler.py", tmp_path, vdd)


def test_dip_at_every_edge(tmp_path):
    found = posts.figures(post(tmp_path, waveform(default=3.0)), ["edge_dip_mv", "edges_released"])
    assert found["edge_dip_mv"] == pytest.approx(3.0 - LOAD_MV, abs=0.01)
    assert found["edges_released"] == 18


@pytest.mark.parametrize("dips", [(1.0, 4.0, 1.0), (4.0, 1.0, 1.0), (1.0, 1.0, 4.0)])
def test_largest_dip_wins(tmp_path, dips):
    found = posts.figures(post(tmp_path, waveform(dips, default=1.0)), ["edge_dip_mv", "edges_released"])
    assert found["edge_dip_mv"] == pytest.approx(4.0 - LOAD_MV, abs=0.01)


def test_no_dip_reads_the_load_only(tmp_path):
    found = posts.figures(post(tmp_path, waveform()), ["edge_dip_mv", "edges_released"])
    assert found["edge_dip_mv"] == pytest.approx(-LOAD_MV, abs=0.01)


def test_too_few_edges_fail(tmp_path):
    result = post(tmp_path, waveform(end=423.0))
    assert result.returncode != 0
    assert "at least 4" in result.stderr


def test_missing_column_fails(tmp_path):
    waves = waveform()
    result = post(tmp_path, waves, header="time v(vppa) v(ca1) v(cab1) v(ca2)")
    assert result.returncode != 0
    assert "no column v(cab2)" in result.stderr


def test_garbled_file_fails(tmp_path):
    (tmp_path / "doubler.txt").write_text(HEADER + "\n0 5.1 0 3.6 0 nonsense\n1e-9 5.1 0 3.6 0 3.6\n")
    result = posts.run("doubler.py", tmp_path, VDD)
    assert result.returncode != 0


def test_missing_file_fails(tmp_path):
    result = posts.run("doubler.py", tmp_path, VDD)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_unset_supply_fails(tmp_path):
    result = post(tmp_path, waveform(), vdd=None)
    assert result.returncode != 0
    assert "SIGNOFF_VDD" in result.stderr
