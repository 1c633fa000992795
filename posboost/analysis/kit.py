"""What the hand analysis reads from the kit and from the specification: models, corners, MIM and wire figures."""

import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff" / "posboost.limits.toml"

# the continuous model files hold every device that the project draws; the legacy discrete models that the
# kit's sections also load take 3 s per run and hold none of them
MODEL_FILES = ("models_global", "models_fet", "models_diodes", "models_capacitors")

# magic's figures are in aF/um2 and aF/um
_CAPACITANCE_LINE = re.compile(r"^\s*(defaultareacap|defaultperimeter|defaultsidewall|defaultoverlap|defaultsideoverlap)"
                               r"\s+(.*?)\s+([0-9.]+)(?:\s+([0-9.]+))?\s*$")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str = "nom"


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    folder = Path(root, "sky130A")
    if not folder.is_dir():
        raise FileNotFoundError(f"{folder} is missing")
    return folder


def models_folder():
    return pdk_root() / "libs.tech" / "combined"


def _required(path):
    if not path.is_file():
        raise FileNotFoundError(f"the kit's file {path} is missing")
    return path


def model_lines(process, passives="nom"):
    """Cards that load the corner's transistor and passive parameters and the continuous models."""
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"process {process!r} is not one of tt, ss, ff, sf, fs")
    if passives not in ("nom", "low", "high"):
        raise ValueError(f"passives {passives!r} is not one of nom, low, high")
    folder = models_folder() / "continuous"
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
             ".param process_mc_factor=1", ".param mismatch_factor=1"]
    files = [f"parameters_fet_{process}", f"parameters_res_{passives}", f"parameters_cap_{passives}", *MODEL_FILES]
    lines += [f'.include "{_required(folder / (name + ".spice"))}"' for name in files]
    return lines


def corners(path=LIMITS):
    """The specification's corners, in its order."""
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path} is missing")
    try:
        table = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path} cannot be read: {error}") from None
    found = []
    for entry in table.get("corner", []):
        try:
            cap = entry.get("cap", "typ")
            found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                                "nom" if cap == "typ" else cap))
        except KeyError as missing:
            raise ValueError(f"a corner in {path} lacks {missing}") from None
    if not found:
        raise ValueError(f"{path} holds no corner")
    return found


def mim_parameters(passives="nom"):
    """(capacitance per um2 in F, growth of each side in um) of cap_mim_m3_1 at a passive corner."""
    path = _required(models_folder() / "continuous" / f"parameters_cap_{passives}.spice")
    found = {}
    for name in ("sw_cap_mim_ca", "sw_cap_mim_dw"):
        match = re.search(rf"^\.param {name} = \{{([-+0-9.e]+)\+corner_factor\*([-+0-9.e]+)\}}", path.read_text(), re.M)
        if not match:
            raise ValueError(f"{path} has no line for {name} that can be read")
        found[name] = float(match[1]) + float(match[2])
    return found["sw_cap_mim_ca"], found["sw_cap_mim_dw"] * 1e6


def mim_capacitance(w, l, passives="nom"):
    """Capacitance of a w by l um cap_mim_m3_1, as the kit's model computes it."""
    area, growth = mim_parameters(passives)
    return area * (w + growth) * (l + growth)


def wire_figures():
    """magic's parasitic figures for sky130A, keyed by (kind, layers), in F/um2 or F/um."""
    path = _required(pdk_root() / "libs.tech" / "magic" / "sky130A.tech")
    found = {}
    for line in path.read_text().splitlines():
        match = _CAPACITANCE_LINE.match(line)
        if match:
            found[(match[1], " ".join(match[2].split()))] = float(match[3]) * 1e-18
    return found


def wire_figure(figures, kind, layers):
    key = (kind, layers)
    if key not in figures:
        raise ValueError(f"the kit's magic file has no {kind} for {layers}")
    return figures[key]
