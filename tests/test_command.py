"""benches/command.py, which runs a command bench's deck: each way in which it cannot run must fail."""

import importlib.util
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def command(arguments, folder, header=True, netlist="* no cells\n"):
    """command.py run with the corner's files in folder; header or netlist None leaves its variable unset."""
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    environment["SIGNOFF_DIR"] = str(folder)
    if header:
        (folder / "header.spice").write_text("* tt_3v0\n.param vdd=3.0\n")
        environment["SIGNOFF_HEADER"] = str(folder / "header.spice")
    if netlist is not None:
        (folder / "cells.spice").write_text(netlist)
        environment["SIGNOFF_NETLIST"] = str(folder / "cells.spice")
    return subprocess.run([sys.executable, str(ROOT / "benches" / "command.py"), *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=120)


def test_unknown_bench_fails(tmp_path):
    result = command(["no_such_bench"], tmp_path)
    assert result.returncode != 0
    assert "no_such_bench.sp is missing" in result.stderr


def test_usage_without_a_name_fails(tmp_path):
    result = command([], tmp_path)
    assert result.returncode != 0
    assert "usage" in result.stderr


def test_missing_header_variable_fails(tmp_path):
    result = command(["pump_idle"], tmp_path, header=False)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr


def test_missing_netlist_variable_fails(tmp_path):
    result = command(["pump_idle"], tmp_path, netlist=None)
    assert result.returncode != 0
    assert "SIGNOFF_NETLIST is not set" in result.stderr


def test_ngspice_error_fails(tmp_path):
    # a netlist without vpp_pump: ngspice cannot build the circuit and the deck writes no waves
    result = command(["pump_idle"], tmp_path)
    assert result.returncode != 0
    assert "ngspice" in result.stderr or "no pump_idle.txt" in result.stderr
    assert not (tmp_path / "pump_idle.txt").exists()
    assert (tmp_path / "pump_idle.run.sp").read_text().count(".include") == 3


def command_module():
    specification = importlib.util.spec_from_file_location("command", ROOT / "benches" / "command.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


STOP_LOG = """\
vdd#branch                        -3.33014e-07

1 : condition met: stop  when v(third) > 0.5
doAnalyses: Too many iterations without convergence

run simulation interrupted
ngspice-45 done
"""


def test_a_stop_that_the_deck_asked_for_is_no_error():
    assert command_module().errors(STOP_LOG) == []


@pytest.mark.parametrize("line", ["doAnalyses: Too many iterations without convergence",
                                  "run simulation interrupted", "Error: unknown subckt: xdut",
                                  "doAnalyses: TRAN:  Timestep too small; time = 1.2e-07"])
def test_the_same_lines_without_a_stop_are_errors(line):
    assert command_module().errors(f"Circuit: * pump_idle\n{line}\nngspice-45 done\n") == [line]


def test_an_error_before_the_stop_counts():
    log = "Error: unknown subckt: xdut\n" + STOP_LOG
    assert command_module().errors(log) == ["Error: unknown subckt: xdut"]
