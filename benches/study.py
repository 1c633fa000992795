"""Writes the configuration of a study that runs outside CI: signoff/posboost.toml's cells with corners of
the study's own and the benches that it names.

The specification's corners cannot be replaced in a configuration that includes it, so the study's file
holds its corners itself and includes nothing. signoff wants tt and two extremes in every analog
configuration, so tt_3v0 and ss_3v0 stand beside the study's corners; a run names its corner with
--corner.

    python3 benches/study.py capacity OUT.toml    the capacity bench at ff, 3.0 V, 85 C
    python3 benches/study.py crossings OUT.toml   pump_load and pump_idle at the crossings of the range
"""

import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "signoff" / "posboost.toml"

CORNERS = {
    "tt_3v0": ("tt", 3.0, 27, None),
    "ss_3v0": ("ss", 3.0, 85, "high"),
    "ff_3v0_85c": ("ff", 3.0, 85, "low"),
    "ff_3v6_85c": ("ff", 3.6, 85, "low"),
    "ss_3v0_m40c": ("ss", 3.0, -40, "high"),
    "ss_3v6_m40c": ("ss", 3.6, -40, "high"),
    "sf_3v0": ("sf", 3.0, 27, None),
    "fs_3v0": ("fs", 3.0, 27, None),
    "ss_3v0_rc_low": ("ss", 3.0, 85, "low"),
    "ff_3v6_rc_high": ("ff", 3.6, -40, "high"),
}

CAPACITY = '''
[[bench]]
name = "pump_capacity"
deck = "benches/pump_capacity.sp"
post = "python3 benches/pump_capacity.py"

[[spec]]
name = "capacity_vpp_min"
figure = "pump_capacity.vpp_min_v"
cell = "vpp_pump"
min = 4.8
unit = "V"
at = { iload = ["4u", "7u", "10u", "14u", "20u"] }
about = "VPP's least value under a steady load from VPP; the largest load that holds 4.8 V is the capacity"
'''

STUDIES = {
    "capacity": (["tt_3v0", "ss_3v0", "ff_3v0_85c"], [], CAPACITY),
    "crossings": (list(CORNERS), ["pump_load", "pump_idle"], ""),
}


def corner(name):
    process, vdd, temp, rc = CORNERS[name]
    lines = ["[[corner]]", f'name = "{name}"', f'process = "{process}"', f"vdd = {vdd}", f"temp = {temp}"]
    if rc:
        lines += [f'res = "{rc}"', f'cap = "{rc}"']
    return "\n".join(lines) + "\n"


def config(study):
    """The study's configuration text."""
    corners, benches, extra = STUDIES[study]
    text = CONFIG.read_text()
    project = tomllib.loads(text)
    library = text[text.index("[library]"):text.index("[[bench]]")]
    parts = [f'name = "{study}"', 'kind = "analog"', 'kit = "sky130"', ""]
    parts += [corner(name) for name in corners]
    parts.append(library.rstrip() + "\n")
    for bench in project["bench"]:
        if bench["name"] in benches:
            keys = "\n".join(f'{key} = "{value}"' for key, value in bench.items())
            parts.append(f"[[bench]]\n{keys}\n")
    limits = tomllib.loads((ROOT / "signoff" / "posboost.limits.toml").read_text())
    for row in limits["spec"]:
        bench = row["figure"].split(".")[0]
        # the model's rows wait for the Verilog-A model, and the stretch rows gate nothing
        if bench in benches and not row.get("stretch") and not row["name"].startswith("model_"):
            lines = [f'name = "{row["name"]}"', f'figure = "{row["figure"]}"', f'cell = "{row["cell"]}"']
            lines += [f"{key} = {row[key]}" for key in ("min", "max") if key in row]
            parts.append("[[spec]]\n" + "\n".join(lines) + "\n")
    return "\n".join(parts) + extra


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in STUDIES:
        sys.exit(f"usage: python3 benches/study.py {{{','.join(STUDIES)}}} OUT.toml")
    out = Path(arguments[1])
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(config(arguments[0]))


if __name__ == "__main__":
    main(sys.argv[1:])
