import concurrent.futures
import math
import os
import re
import shutil
import subprocess

import pytest

from posboost.primitives import bins

CORNERS = ("tt", "ss", "ff")
MODES = ("hsa", "plain")
SUPPLY = 3.3

# drain current per um of total width, which spans 3.3e-6 (W=0.42 L=20 pFET at ss) to 7.6e-4 (nvt L=0.5 at ff)
WINDOW = (1e-6, 2e-3)

TROUBLE = re.compile(r"fatal|error|could not find|not positive|singular", re.IGNORECASE)

# sizes kept out of the table because they fail without hsa
EXCLUDED = (("nfet_g5v0d10v5", 20, 0.5, 4), ("pfet_g5v0d10v5", 4, 0.5, 2))


def library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def circuit(index, device, w, l, nf):
    size = f"sky130_fd_pr__{device} w={w:g} l={l:g} nf={nf}"
    if device.startswith("p"):
        return [
            f"vs{index} s{index} 0 {SUPPLY}",
            f"vg{index} g{index} 0 0",
            f"vd{index} d{index} 0 0",
            f"x{index} d{index} g{index} s{index} s{index} {size}",
        ]
    return [
        f"vd{index} d{index} 0 {SUPPLY}",
        f"vg{index} g{index} 0 {SUPPLY}",
        f"x{index} d{index} g{index} 0 0 {size}",
    ]


def deck(sizes, corner):
    lines = [f"* model bins at {corner}", f'.lib "{library()}" {corner}']
    for index, size in enumerate(sizes):
        lines += circuit(index, *size)
    lines += [".control", "op"]
    lines += [f"print vd{index}#branch" for index in range(len(sizes))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def simulate(sizes, corner, mode, folder):
    """Run one deck in its own folder; returns the exit code, the output and the drain current by index."""
    os.makedirs(folder)
    settings = ["set num_threads=1", "set ngbehavior=hsa" if mode == "hsa" else "unset ngbehavior"]
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(settings) + "\n")
    with open(os.path.join(folder, "bins.sp"), "w") as handle:
        handle.write(deck(sizes, corner))
    result = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=folder, capture_output=True, text=True,
                            stdin=subprocess.DEVNULL, timeout=900)
    output = result.stdout + result.stderr

    # the source current flows into the drain for an nFET and out of it for a pFET
    currents = {}
    for line in output.splitlines():
        match = re.match(r"\s*vd(\d+)#branch\s*=\s*(\S+)\s*$", line)
        if match:
            try:
                currents[int(match[1])] = abs(float(match[2]))
            except ValueError:
                pass
    return result.returncode, output, currents


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    assert os.path.isfile(library()), f"no SKY130 model library at {library()}; set PDK_ROOT"
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    base = tmp_path_factory.mktemp("bins")
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(len(CORNERS) * len(MODES) + len(EXCLUDED)) as pool:
        for corner in CORNERS:
            for mode in MODES:
                jobs[corner, mode] = pool.submit(simulate, bins.TABLE, corner, mode, base / f"{corner}_{mode}")
        for index, size in enumerate(EXCLUDED):
            jobs[size] = pool.submit(simulate, [size], "tt", "plain", base / f"excluded_{index}")
        return {key: job.result() for key, job in jobs.items()}


@pytest.mark.parametrize("mode", MODES)
@pytest.mark.parametrize("corner", CORNERS)
def test_table_simulates(runs, corner, mode):
    code, output, currents = runs[corner, mode]
    trouble = [line.strip() for line in output.splitlines() if TROUBLE.search(line)]
    assert code == 0, f"ngspice exit code {code}\n" + "\n".join(trouble or output.splitlines()[-20:])
    assert not trouble, "\n".join(trouble)

    failures = []
    for index, (device, w, l, nf) in enumerate(bins.TABLE):
        current = currents.get(index)
        if current is None or not math.isfinite(current):
            failures.append(f"{device} w={w:g} l={l:g} nf={nf}: no drain current")
        elif not WINDOW[0] <= current / w <= WINDOW[1]:
            failures.append(f"{device} w={w:g} l={l:g} nf={nf}: {current / w:.3g} A/um")
    assert not failures, "\n".join(failures)


@pytest.mark.parametrize("size", EXCLUDED, ids=lambda size: "{}_w{:g}_l{:g}_nf{}".format(*size))
def test_excluded_size_fails_without_hsa(runs, size):
    code, output, currents = runs[size]
    assert code != 0, output[-2000:]
    assert re.search(r"Pclm = \S+ is not positive", output), output[-2000:]
    with pytest.raises(ValueError, match=r"is not a tested model bin size"):
        bins.check(*size)


@pytest.mark.parametrize("size", bins.TABLE, ids=lambda size: "{}_w{:g}_l{:g}_nf{}".format(*size))
def test_check_accepts_table(size):
    bins.check(*size)


def test_check_refuses_untabled_size():
    with pytest.raises(ValueError, match=r"w=20 l=0\.5 nf=4 is not a tested model bin size"):
        bins.check(*EXCLUDED[0])
    with pytest.raises(ValueError, match=r"nf=2 is not a tested"):
        bins.check("nfet_g5v0d10v5", 1, 0.5, 2)
    with pytest.raises(ValueError, match=r"l=1 nf=1 is not a tested"):
        bins.check("nfet_03v3_nvt", 1, 1, 1)


def test_check_refuses_unknown_device():
    with pytest.raises(ValueError, match=r"device 'nokit_nfet'"):
        bins.check("nokit_nfet", 1, 0.5, 1)


@pytest.mark.parametrize("step", (-0.005, 0.005))
def test_check_refuses_one_grid_step_off(step):
    with pytest.raises(ValueError, match=r"w=.* is not a tested"):
        bins.check("nfet_g5v0d10v5", round(1 + step, 3), 0.5, 1)
    with pytest.raises(ValueError, match=r"w=.* is not a tested"):
        bins.check("pfet_g5v0d10v5", round(0.42 + step, 3), 10, 1)


def test_check_refuses_off_grid():
    with pytest.raises(ValueError, match=r"w = 0\.4200001 um is off the 5 nm grid"):
        bins.check("nfet_g5v0d10v5", 0.4200001, 0.5, 1)
    with pytest.raises(ValueError, match=r"l = 0\.502 um is off"):
        bins.check("nfet_g5v0d10v5", 1, 0.502, 1)


@pytest.mark.parametrize("nf", (0, 1.5, True))
def test_check_refuses_bad_fingers(nf):
    with pytest.raises(ValueError, match=r"nf = "):
        bins.check("nfet_g5v0d10v5", 1, 0.5, nf)


def test_check_refuses_nan():
    with pytest.raises(ValueError, match=r"w = nan is not a number"):
        bins.check("nfet_g5v0d10v5", math.nan, 0.5, 1)
