"""Figures and files of the runs that signoff run leaves under build/signoff/, for the hand comparisons.

A figure is a "name = number" line of the run's ngspice log or of its post script's log, or of a command
bench's log, as signoff reads them. A run that is missing, was made from files that have changed since, or ran on schematic netlists
fails the comparison, with the command that makes it again.
"""

import hashlib
import json
import math
import re
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CONFIG = "signoff/posboost.toml"
RUNS = ROOT / "build" / "signoff" / "posboost"
COMMAND = f"signoff run {CONFIG} (make signoff)"

LINE = re.compile(r"\s*([A-Za-z_]\w*)\s*=\s*(\S+)")
SOURCE = re.compile(r"benches/\w+\.(?:py|sp)\b")


def benches(config=ROOT / CONFIG):
    """(deck, scripts, logs) of each bench by name: the deck that signoff hashes, or None for a command
    bench; the files whose change after the report makes a run stale; and the logs that hold its figures.
    A command bench's scripts are the benches/*.py and benches/*.sp files that its command names, with
    benches/NAME.sp, the deck that benches/command.py runs."""
    with open(config, "rb") as stream:
        listed = tomllib.load(stream).get("bench", [])
    found = {}
    for bench in listed:
        if "command" in bench:
            scripts = sorted(set(SOURCE.findall(bench["command"])) | {f"benches/{bench['name']}.sp"})
            found[bench["name"]] = (None, scripts + ["benches/waves.py"], ["command.log"])
        elif "post" in bench:
            found[bench["name"]] = (bench.get("deck"), [bench["post"].split()[-1], "benches/waves.py"],
                                    ["run.log", "post.log"])
        else:
            found[bench["name"]] = (bench.get("deck"), [], ["run.log"])
    return found


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def stale(runs, root=ROOT, decks=(), scripts=()):
    """Files that changed after signoff made runs: the built views and decks among its recorded inputs, and
    scripts newer than its report."""
    report = Path(runs) / "report.json"
    if not report.exists():
        pytest.fail(f"{report} is missing; run {COMMAND}")
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except (ValueError, KeyError, TypeError) as error:
        raise ValueError(f"{report} cannot be read: {error}") from None
    changed = [name for name, value in inputs.items() if (name.startswith("build/") or name in decks)
               and (not (Path(root) / name).exists() or digest(Path(root) / name) != value)]
    written = report.stat().st_mtime
    changed += [str(script) for script in scripts
                if not (Path(root) / script).exists() or (Path(root) / script).stat().st_mtime > written]
    return changed


def parse(text, source):
    """name -> value as text, from the name = number lines of a log; a name given twice must agree."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match:
            continue
        name, value = match[1], match[2]
        if name in found and found[name] != value:
            raise ValueError(f"{source} gives {name} twice, as {found[name]} and {value}")
        found[name] = value
    return found


def read(bench, where, runs=None, root=ROOT):
    """Every figure of one run of a bench; where is the run's folder, such as tt_3v0 or tt_3v6_noise_0."""
    runs = RUNS if runs is None else runs
    listed = benches(Path(root) / CONFIG)
    if bench not in listed:
        raise ValueError(f"{CONFIG} has no bench {bench}")
    deck, scripts, logs = listed[bench]
    changed = stale(runs, root, [deck] if deck else [], scripts)
    if changed:
        pytest.fail(f"{', '.join(changed)} changed after the runs in {runs}; run {COMMAND} again")

    folder = Path(runs) / "spec" / bench / where
    for log in logs:
        if not (folder / log).exists():
            pytest.fail(f"{folder / log} is missing; run {COMMAND}")
    netlist = folder / "cells.spice"
    if not netlist.exists():
        pytest.fail(f"{netlist} is missing; run {COMMAND}")
    cells = [line for line in netlist.read_text().splitlines() if re.match(r"\* \S+, ", line)]
    if not cells or not all(line.endswith("extracted by Magic") for line in cells):
        raise ValueError(f"{netlist} does not hold extracted cells only")

    # the ngspice log holds more than figures; a post script's log or a command's holds figures only
    found = {}
    for log in logs:
        printed = (folder / log).read_text(errors="replace")
        if log != "run.log":
            for line in printed.splitlines():
                if line.strip() and not LINE.fullmatch(line.strip()):
                    raise ValueError(f"{folder / log} has a line that is not a figure: {line!r}")
        for name, value in parse(printed, folder / log).items():
            if name in found and found[name] != value:
                raise ValueError(f"{folder} gives {name} as {found[name]} and {value}")
            found[name] = value
    if not found:
        raise ValueError(f"{folder} holds no figures")
    return found


def folder(bench, where, runs=None):
    """The run's folder, which must exist."""
    runs = RUNS if runs is None else runs
    place = Path(runs) / "spec" / bench / where
    if not place.is_dir():
        pytest.fail(f"{place} is missing; run {COMMAND}")
    return place


def figure(found, name):
    if name not in found:
        raise ValueError(f"{name} is missing from the figures; {COMMAND} prints it")
    try:
        value = float(found[name])
    except ValueError:
        raise ValueError(f"{name} = {found[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} = {found[name]!r} is not a number")
    return value
