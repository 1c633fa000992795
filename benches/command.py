"""Runs the deck of a command bench: benches/NAME.sp under the corner's header and the extracted cells.

signoff runs a command bench once for each corner with $SIGNOFF_HEADER (models, temperature and the
.param lines of the corner) and $SIGNOFF_NETLIST (the extracted cells) in $SIGNOFF_DIR. This writes
NAME.run.sp there, which includes both and then the bench's own lines, and runs it in ngspice in batch mode
with its log in NAME.ngspice.log. A missing variable or file, an ngspice that fails or prints an error, or
a deck that leaves no NAME.txt stops it with a non-zero exit, so that signoff voids the run.

Usage: python3 benches/command.py NAME
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# ngspice goes on after some errors in batch mode, so its log is read as well as its exit status. A deck
# that ends its run with "stop when" makes ngspice report the stop in two lines of its own, which are
# expected once "condition met: stop" has been printed.
ERROR = re.compile(r"^\s*error\b|simulation interrupted|no simulations run|timestep too small"
                   r"|too many iterations without convergence", re.IGNORECASE)
STOPPED = re.compile(r"condition met: stop\b")
STOP_REPORT = ("doAnalyses: Too many iterations without convergence", "run simulation interrupted")


def fail(message):
    sys.exit(f"command.py: {message}")


def environment(name):
    value = os.environ.get(name)
    if not value:
        fail(f"{name} is not set")
    return value


def errors(printed):
    """The lines of an ngspice log that tell of an error, leaving out the report of a stop that the deck
    asked for."""
    wrong, stopped = [], False
    for line in printed.splitlines():
        if STOPPED.search(line):
            stopped = True
        elif not (stopped and line.strip() in STOP_REPORT) and ERROR.search(line):
            wrong.append(line)
    return wrong


def deck(name, header, netlist):
    """The whole deck's text: a title, the corner's header, the cells and the bench's own lines."""
    body = ROOT / "benches" / f"{name}.sp"
    for path in (Path(header), Path(netlist), body):
        if not path.is_file():
            fail(f"{path} is missing")
    return "\n".join([f"* {name}, written by benches/command.py", f".include {header}", f".include {netlist}",
                      f".include {body}", ".end", ""])


def main(arguments):
    if len(arguments) != 1 or not re.fullmatch(r"\w+", arguments[0]):
        fail("usage: python3 benches/command.py NAME")
    name = arguments[0]
    folder = Path(environment("SIGNOFF_DIR"))
    text = deck(name, environment("SIGNOFF_HEADER"), environment("SIGNOFF_NETLIST"))
    run = folder / f"{name}.run.sp"
    run.write_text(text)
    waves = folder / f"{name}.txt"
    waves.unlink(missing_ok=True)

    log = folder / f"{name}.ngspice.log"
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(run)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    printed = log.read_text(errors="replace")
    wrong = errors(printed)
    if result.returncode != 0:
        fail(f"ngspice exited with {result.returncode}; see {log}")
    if wrong:
        fail(f"ngspice printed {wrong[0].strip()!r}; see {log}")
    if not waves.is_file() or waves.stat().st_size == 0:
        fail(f"the deck left no {waves.name}; see {log}")


if __name__ == "__main__":
    main(sys.argv[1:])
