import numpy as np
import pytest

import posts

HEADER = "time v(vpp) v(xdut.pump_on)"
FIGURES = ["vpp_min_v", "vpp_mean_v", "vpp_end_v", "running_share"]
VDD = 3.0


def capacity_waves(end=2.5, low_after=None):
    """A run in us on a 1 ns grid: VPP dips to 4.7 V at 0.5 us, before the read from 1 us, and from 1 us
    falls from 4.95 V to 4.85 V; PUMP_ON is high, or low from low_after on."""
    time = np.linspace(0, end, int(end * 1000) + 1)
    vpp = np.interp(time, [0, 0.5, 0.6, 1.0, end], [5.1, 4.7, 5.0, 4.95, 4.85])
    pump_on = np.full_like(time, VDD)
    if low_after is not None:
        pump_on[time >= low_after] = 0.0
    return {"time": time * 1e-6, "v(vpp)": vpp, "v(xdut.pump_on)": pump_on}


def run(tmp_path, waves):
    posts.write(tmp_path, "pump_capacity.txt", waves, HEADER)
    return posts.run("pump_capacity.py", tmp_path, VDD)


def test_figures_from_one_microsecond_on(tmp_path):
    found = posts.figures(run(tmp_path, capacity_waves(low_after=1.75)), FIGURES)
    assert found["vpp_min_v"] == pytest.approx(4.85)
    assert found["vpp_mean_v"] == pytest.approx(4.90, abs=1e-4)
    assert found["vpp_end_v"] == pytest.approx(4.85)
    assert found["running_share"] == pytest.approx(0.5, abs=2e-3)


def test_pump_never_stopping_gives_a_share_of_one(tmp_path):
    assert posts.figures(run(tmp_path, capacity_waves()), FIGURES)["running_share"] == pytest.approx(1)


def test_missing_waves_fail(tmp_path):
    result = posts.run("pump_capacity.py", tmp_path, VDD)
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_garbled_waves_fail(tmp_path):
    (tmp_path / "pump_capacity.txt").write_text(HEADER + "\n0 5.1 three\n")
    assert posts.run("pump_capacity.py", tmp_path, VDD).returncode != 0
