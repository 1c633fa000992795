import json
import os

import pytest

import runs

CONFIG = """\
[[bench]]
name = "ring"
deck = "benches/ring.sp"
post = "python3 benches/ring.py"

[[bench]]
name = "plain"
deck = "benches/plain.sp"

[[bench]]
name = "load"
command = "python3 benches/command.py load && python3 benches/load.py"
cell = "vpp_pump"
"""
RUN_LOG = """\
Circuit: * ring
No. of Data Rows : 5056

  Measurements for Transient Analysis

freq_mhz            =  4.14846e+01
period_a            =   7.24515e-08 at=  2.000230e-07
"""
POST_LOG = "stops = 9\nrunts = 0\n"
COMMAND_LOG = "vpp_min_v = 5.02\nripple_v = 0.071\n"
CELLS = "* The cells of bench ring\n* pump_osc, extracted by Magic\n.subckt pump_osc VDD VSS\n.ends\n"


def project(tmp_path, post=POST_LOG, cells=CELLS):
    """A project root with two benches and a run of each at tt_3v0, under build/signoff/posboost."""
    root = tmp_path / "project"
    (root / "signoff").mkdir(parents=True)
    (root / "signoff" / "posboost.toml").write_text(CONFIG)
    (root / "benches").mkdir()
    for name, text in (("ring.sp", "* ring\n"), ("plain.sp", "* plain\n"), ("ring.py", ""), ("waves.py", ""),
                       ("command.py", ""), ("load.sp", "* load\n"), ("load.py", "")):
        (root / "benches" / name).write_text(text)
    (root / "build" / "gds").mkdir(parents=True)
    (root / "build" / "gds" / "pump_osc.gds").write_bytes(b"layout")
    (root / "doc").mkdir()
    (root / "doc" / "notes.rst").write_text("notes\n")

    runs_folder = root / "build" / "signoff" / "posboost"
    for bench in ("ring", "plain"):
        folder = runs_folder / "spec" / bench / "tt_3v0"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(RUN_LOG)
        (folder / "cells.spice").write_text(cells)
    if post is not None:
        (runs_folder / "spec" / "ring" / "tt_3v0" / "post.log").write_text(post)
    folder = runs_folder / "spec" / "load" / "tt_3v0"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(COMMAND_LOG)
    (folder / "cells.spice").write_text(cells)
    inputs = {name: runs.digest(root / name)
              for name in ("benches/ring.sp", "benches/plain.sp", "build/gds/pump_osc.gds", "doc/notes.rst")}
    (runs_folder / "report.json").write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    return root, runs_folder


def read(root, runs_folder, bench="ring", where="tt_3v0"):
    return runs.read(bench, where, runs_folder, root)


def test_figures_of_both_logs(tmp_path):
    found = read(*project(tmp_path))
    assert found == {"freq_mhz": "4.14846e+01", "period_a": "7.24515e-08", "stops": "9", "runts": "0"}
    assert runs.figure(found, "period_a") == pytest.approx(72.4515e-9)


def test_bench_without_post(tmp_path):
    assert set(read(*project(tmp_path), bench="plain")) == {"freq_mhz", "period_a"}


def test_command_bench_reads_its_log(tmp_path):
    assert read(*project(tmp_path), bench="load") == {"vpp_min_v": "5.02", "ripple_v": "0.071"}


@pytest.mark.parametrize("script", ["benches/command.py", "benches/load.py", "benches/load.sp", "benches/waves.py"])
def test_command_source_newer_than_the_report_fails(tmp_path, script):
    root, runs_folder = project(tmp_path)
    written = (runs_folder / "report.json").stat().st_mtime
    os.utime(root / script, (written + 10, written + 10))
    with pytest.raises(pytest.fail.Exception, match=f"{script} changed after the runs"):
        read(root, runs_folder, bench="load")


def test_missing_command_log_fails(tmp_path):
    root, runs_folder = project(tmp_path)
    (runs_folder / "spec" / "load" / "tt_3v0" / "command.log").unlink()
    with pytest.raises(pytest.fail.Exception, match="command.log is missing"):
        read(root, runs_folder, bench="load")


def test_command_log_line_that_is_not_a_figure_fails(tmp_path):
    root, runs_folder = project(tmp_path)
    (runs_folder / "spec" / "load" / "tt_3v0" / "command.log").write_text(COMMAND_LOG + "ngspice stopped\n")
    with pytest.raises(ValueError, match="not a figure"):
        read(root, runs_folder, bench="load")


def test_missing_report_fails(tmp_path):
    root, runs_folder = project(tmp_path)
    (runs_folder / "report.json").unlink()
    with pytest.raises(pytest.fail.Exception, match="signoff run signoff/posboost.toml"):
        read(root, runs_folder)


def test_garbled_report_fails(tmp_path):
    root, runs_folder = project(tmp_path)
    (runs_folder / "report.json").write_text("{\"verdict\": ")
    with pytest.raises(ValueError, match="cannot be read"):
        read(root, runs_folder)


@pytest.mark.parametrize("where", ["ss_3v0", "tt_3v0_noise_0"])
def test_missing_run_fails(tmp_path, where):
    with pytest.raises(pytest.fail.Exception, match=f"{where}.*signoff run signoff/posboost.toml"):
        read(*project(tmp_path), where=where)


def test_missing_post_log_fails(tmp_path):
    with pytest.raises(pytest.fail.Exception, match="post.log is missing"):
        read(*project(tmp_path, post=None))


def test_missing_netlist_fails(tmp_path):
    root, runs_folder = project(tmp_path)
    (runs_folder / "spec" / "ring" / "tt_3v0" / "cells.spice").unlink()
    with pytest.raises(pytest.fail.Exception, match="cells.spice is missing"):
        read(root, runs_folder)


@pytest.mark.parametrize("post", ["stops = 9\nTraceback (most recent call last):\n", "stops 9\n", "stops = \n"])
def test_post_line_that_is_not_a_figure_fails(tmp_path, post):
    with pytest.raises(ValueError, match="not a figure"):
        read(*project(tmp_path, post=post))


@pytest.mark.parametrize("post", ["stops = 9\nstops = 8\n", "freq_mhz = 41.4\n"])
def test_a_figure_given_twice_fails(tmp_path, post):
    with pytest.raises(ValueError, match="stops|freq_mhz"):
        read(*project(tmp_path, post=post))


def test_a_figure_repeated_alike_is_read(tmp_path):
    assert read(*project(tmp_path, post="stops = 9\nstops = 9\n"))["stops"] == "9"


def test_schematic_netlist_fails(tmp_path):
    cells = "* The cells of bench ring\n* pump_osc, from the schematic\n.subckt pump_osc VDD VSS\n.ends\n"
    with pytest.raises(ValueError, match="extracted cells only"):
        read(*project(tmp_path, cells=cells))


def test_netlist_without_cells_fails(tmp_path):
    with pytest.raises(ValueError, match="extracted cells only"):
        read(*project(tmp_path, cells=".subckt pump_osc VDD VSS\n.ends\n"))


@pytest.mark.parametrize("name", ["benches/ring.sp", "build/gds/pump_osc.gds"])
def test_changed_input_fails(tmp_path, name):
    root, runs_folder = project(tmp_path)
    (root / name).write_text("changed\n")
    with pytest.raises(pytest.fail.Exception, match=f"{name} changed after the runs"):
        read(root, runs_folder)


def test_other_bench_deck_does_not_count(tmp_path):
    root, runs_folder = project(tmp_path)
    (root / "benches" / "plain.sp").write_text("changed\n")
    assert read(root, runs_folder)["stops"] == "9"


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(ValueError, match="no bench nokit"):
        read(*project(tmp_path), bench="nokit")


def test_removed_input_fails(tmp_path):
    root, runs_folder = project(tmp_path)
    (root / "build" / "gds" / "pump_osc.gds").unlink()
    with pytest.raises(pytest.fail.Exception, match="pump_osc.gds changed"):
        read(root, runs_folder)


def test_changed_document_is_not_an_input_of_the_runs(tmp_path):
    root, runs_folder = project(tmp_path)
    (root / "doc" / "notes.rst").write_text("more notes\n")
    assert read(root, runs_folder)["stops"] == "9"


@pytest.mark.parametrize("script", ["benches/ring.py", "benches/waves.py"])
def test_post_script_newer_than_the_report_fails(tmp_path, script):
    root, runs_folder = project(tmp_path)
    written = (runs_folder / "report.json").stat().st_mtime
    os.utime(root / script, (written + 10, written + 10))
    with pytest.raises(pytest.fail.Exception, match=f"{script} changed after the runs"):
        read(root, runs_folder)


def test_missing_post_script_fails(tmp_path):
    root, runs_folder = project(tmp_path)
    (root / "benches" / "ring.py").unlink()
    with pytest.raises(pytest.fail.Exception, match="benches/ring.py changed after the runs"):
        read(root, runs_folder)


def test_other_bench_script_does_not_count(tmp_path):
    root, runs_folder = project(tmp_path)
    written = (runs_folder / "report.json").stat().st_mtime
    os.utime(root / "benches" / "ring.py", (written + 10, written + 10))
    assert "freq_mhz" in read(root, runs_folder, bench="plain")


def test_empty_logs_fail(tmp_path):
    root, runs_folder = project(tmp_path, post="")
    (runs_folder / "spec" / "ring" / "tt_3v0" / "run.log").write_text("Circuit: * ring\n")
    with pytest.raises(ValueError, match="no figures"):
        read(root, runs_folder)


@pytest.mark.parametrize("value", ["2.47o7", "nan", "inf"])
def test_figure_that_is_not_a_number_fails(value):
    with pytest.raises(ValueError, match="not a number"):
        runs.figure({"delay_ns": value}, "delay_ns")


def test_missing_figure_fails():
    with pytest.raises(ValueError, match="rise_ns is missing.*signoff run signoff/posboost.toml"):
        runs.figure({"delay_ns": "2.47"}, "rise_ns")
