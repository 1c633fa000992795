"""One ngspice run of a deck, through spicelib, with its vectors read back from the raw file."""

import re
import subprocess
from pathlib import Path

import numpy as np
from spicelib import RawRead
from spicelib.sim.simulator import SpiceSimulatorError
from spicelib.simulators.ngspice_simulator import NGspiceSimulator

from . import kit

# a run that takes longer than this has hung; the decks here take well under a second each
TIMEOUT = 600

SPICEINIT = ("set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck")

TROUBLE = re.compile(r"^.*(error|could not|not positive|singular|timestep too small|no convergence|"
                     r"unknown|not found|aborted|interrupted).*$", re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def deck(title, body, corner, options=""):
    """A whole deck: title, the corner's models and temperature, then the body."""
    lines = [f"* {title}", *kit.model_lines(corner.process, corner.passives), f".temp {corner.temp:g}"]
    if options:
        lines.append(f".option {options}")
    return "\n".join(lines + [body.strip(), ".end", ""])


def run(text, folder, name="deck"):
    """Run the deck in its own folder; returns {plot name: {vector: array}}."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
    netlist = folder / f"{name}.sp"
    netlist.write_text(text)
    raw = netlist.with_suffix(".raw")
    log = netlist.with_suffix(".log")
    for stale in (raw, log):
        stale.unlink(missing_ok=True)

    try:
        code = NGspiceSimulator.run(netlist.name, cwd=folder, timeout=TIMEOUT,
                                    stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{netlist} did not finish in {TIMEOUT} s") from None
    except (SpiceSimulatorError, OSError) as error:
        raise SimulationError(f"{netlist}: ngspice could not be run ({error})") from None
    output = log.read_text(errors="replace") if log.exists() else ""
    trouble = TROUBLE.search(output)
    if code != 0 or trouble or not raw.exists():
        reason = trouble[0].strip() if trouble else f"exit code {code}" if code else "no raw file"
        raise SimulationError(f"{netlist}: {reason}")

    plots = {}
    for plot in RawRead(str(raw), verbose=False).plots:
        vectors = {}
        for trace in plot.get_trace_names():
            vectors[trace.lower()] = np.asarray(plot.get_wave(trace))
        plots[plot.get_plot_name()] = vectors
    return plots


def vector(plots, plot, name):
    """One vector of one plot, real and finite, or SimulationError."""
    if plot not in plots:
        raise SimulationError(f"the run has no {plot} plot (it has {', '.join(plots) or 'none'})")
    vectors = plots[plot]
    key = name.lower()
    if key not in vectors and f"v({key})" in vectors:
        key = f"v({key})"
    if key not in vectors:
        raise SimulationError(f"the {plot} plot has no vector {name}")
    values = vectors[key]
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise SimulationError(f"vector {name} of the {plot} plot is empty or not finite")
    return values
