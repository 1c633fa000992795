"""benches/study.py, which writes the configurations of the studies outside CI."""

import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def study(arguments):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "study.py"), *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=60)


def written(tmp_path, name):
    out = tmp_path / f"{name}.toml"
    result = study([name, str(out)])
    assert result.returncode == 0, result.stderr
    return out, tomllib.loads(out.read_text())


def test_capacity_holds_its_corner_bench_and_row(tmp_path):
    _, config = written(tmp_path, "capacity")
    corners = {corner["name"]: corner for corner in config["corner"]}
    assert corners["ff_3v0_85c"] == {"name": "ff_3v0_85c", "process": "ff", "vdd": 3.0, "temp": 85,
                                     "res": "low", "cap": "low"}
    assert [bench["name"] for bench in config["bench"]] == ["pump_capacity"]
    assert [row["name"] for row in config["spec"]] == ["capacity_vpp_min"]
    assert "vpp_pump" in config["library"]["cells"]
    assert "include" not in config


def test_crossings_take_the_pump_benches_and_their_rows(tmp_path):
    _, config = written(tmp_path, "crossings")
    assert len(config["corner"]) == 10
    assert sorted(bench["name"] for bench in config["bench"]) == ["pump_idle", "pump_load"]
    rows = {row["name"]: row for row in config["spec"]}
    assert sorted(rows) == ["vpp_load_max", "vpp_load_min", "vpp_noise_max", "vpp_noise_min", "vpp_ripple"]
    assert rows["vpp_load_min"]["min"] == 4.8
    assert rows["vpp_ripple"]["max"] == 0.15


@pytest.mark.parametrize("name", ["capacity", "crossings"])
def test_signoff_reads_the_configuration(tmp_path, name):
    out, _ = written(tmp_path, name)
    result = subprocess.run(["signoff", "validate", str(out)], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("arguments", [[], ["no_such_study", "out.toml"], ["capacity"]])
def test_wrong_usage_fails(arguments):
    result = study(arguments)
    assert result.returncode != 0
    assert "usage" in result.stderr
