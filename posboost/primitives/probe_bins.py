import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
import tempfile

DEVICES = {
    "nfet_g5v0d10v5": "n",
    "pfet_g5v0d10v5": "p",
    "nfet_03v3_nvt": "n",
}
WIDTHS = (0.42, 0.5, 0.75, 1, 1.5, 2, 3, 4, 5)
LENGTHS = (0.5, 0.6, 0.8, 1, 2, 4, 8, 10, 20)
CORNERS = ("tt", "ss", "ff")
FINGERS = (1, 4)
SUPPLY = 3.3

# square currents outside this window mean a broken bin, not a weak or strong device
WINDOW = (1e-5, 2e-3)

TROUBLE = re.compile(r"warning|error|fatal|could not|not positive|failed|singular|abort", re.IGNORECASE)


def library():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    return os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")


def circuit(index, device, width, length, fingers=1):
    model = f"sky130_fd_pr__{device}"
    total = round(width * fingers, 6)
    size = f"w={total:g} l={length:g} nf={fingers}"
    if DEVICES[device] == "n":
        return [
            f"vd{index} d{index} 0 {SUPPLY}",
            f"vg{index} g{index} 0 {SUPPLY}",
            f"x{index} d{index} g{index} 0 0 {model} {size}",
        ]
    return [
        f"vs{index} s{index} 0 {SUPPLY}",
        f"vd{index} d{index} 0 0",
        f"vg{index} g{index} 0 0",
        f"x{index} d{index} g{index} s{index} s{index} {model} {size}",
    ]


def deck(sizes, corner):
    """Sizes are (index, device, width, length, fingers); each gets its own sources."""
    lines = [f"* model bins at {corner}", f'.lib "{library()}" {corner}']
    for size in sizes:
        lines += circuit(*size)
    lines += [".control", "op"]
    lines += [f"print vd{size[0]}#branch" for size in sizes]
    lines += ["show all : vth", ".endc", ".end", ""]
    return "\n".join(lines)


def run(text, folder, per_finger=True):
    """Run a deck in batch mode; per_finger sets the kit's hsa mode, which bins on w/nf."""
    os.makedirs(folder, exist_ok=True)
    settings = ["set num_threads=1"]
    if per_finger:
        settings.append("set ngbehavior=hsa")
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(settings) + "\n")
    with open(os.path.join(folder, "bins.sp"), "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", "bins.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    return result.returncode, result.stdout + result.stderr


def parse(output):
    """Drain currents (into the drain), bins and thresholds by circuit index."""
    currents, bins, thresholds = {}, {}, {}
    models = []
    for line in output.splitlines():
        match = re.match(r"\s*vd(\d+)#branch\s*=\s*(\S+)", line)
        if match:
            try:
                currents[int(match[1])] = -float(match[2])
            except ValueError:
                currents[int(match[1])] = math.nan
            continue
        words = line.split()
        if words[:1] == ["model"] and ":" in line:
            models = [re.match(r"x(\d+):(\S+)", word) for word in words[1:]]
            for match in models:
                if match:
                    bins[int(match[1])] = match[2]
        elif words[:1] == ["vth"]:
            for match, value in zip(models, words[1:]):
                if match:
                    try:
                        thresholds[int(match[1])] = float(value)
                    except ValueError:
                        pass
    return currents, bins, thresholds


def judge(size, current):
    """Why the current of one circuit is not sane, or None."""
    index, device, width, length, fingers = size
    if current is None:
        return "no drain current printed"
    if not math.isfinite(current):
        return f"drain current {current}"
    sign = 1 if DEVICES[device] == "n" else -1
    if current * sign <= 0:
        return f"drain current {current:.3g} A has the wrong sign"
    square = abs(current) * length / (width * fingers)
    if not WINDOW[0] <= square <= WINDOW[1]:
        return f"drain current {current:.3g} A is {square:.3g} A per square"
    return None


def probe(sizes, corner, folder, per_finger):
    """Verdicts by circuit index: (problem or None, current, bin, vth); splits a deck that fails."""
    code, output = run(deck(sizes, corner), folder, per_finger)
    trouble = sorted({line.strip() for line in output.splitlines() if TROUBLE.search(line)})
    currents, bins, thresholds = parse(output)
    if (code or trouble or len(currents) < len(sizes)) and len(sizes) > 1:
        half = len(sizes) // 2
        verdicts = probe(sizes[:half], corner, folder, per_finger)
        verdicts.update(probe(sizes[half:], corner, folder, per_finger))
        return verdicts
    verdicts = {}
    for size in sizes:
        index = size[0]
        problem = "; ".join(trouble[:3]) if trouble else judge(size, currents.get(index))
        if code and not problem:
            problem = f"ngspice exit code {code}"
        verdicts[index] = (problem, currents.get(index), bins.get(index), thresholds.get(index))
    return verdicts


def main():
    parser = argparse.ArgumentParser(description="probe candidate finger sizes for a working model bin")
    parser.add_argument("--folder", help="run folder, a temporary one by default")
    parser.add_argument("--plain", action="store_true", help="also run without ngbehavior=hsa, where bins follow the total width")
    arguments = parser.parse_args()
    folder = arguments.folder or tempfile.mkdtemp(prefix="probe_bins_")

    sizes = []
    for device in DEVICES:
        for width in WIDTHS:
            for length in LENGTHS:
                for fingers in FINGERS:
                    sizes.append((len(sizes), device, width, length, fingers))

    # one deck per device, corner and mode, in parallel
    modes = [True, False] if arguments.plain else [True]
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(os.cpu_count()) as pool:
        for device in DEVICES:
            group = [size for size in sizes if size[1] == device]
            for corner in CORNERS:
                for per_finger in modes:
                    mode = "hsa" if per_finger else "plain"
                    place = os.path.join(folder, f"{device}_{corner}_{mode}")
                    jobs[(corner, mode, device)] = pool.submit(probe, group, corner, place, per_finger)
    results = {}
    for (corner, mode, device), job in jobs.items():
        for index, verdict in job.result().items():
            results[(index, corner, mode)] = verdict

    # a size is tabled when every corner, mode and finger count passes
    table = {device: [] for device in DEVICES}
    for device in DEVICES:
        for width in WIDTHS:
            for length in LENGTHS:
                failures = []
                for size in sizes:
                    if size[1:4] != (device, width, length):
                        continue
                    for corner in CORNERS:
                        for per_finger in modes:
                            mode = "hsa" if per_finger else "plain"
                            problem, current, model, vth = results[(size[0], corner, mode)]
                            if problem:
                                failures.append(f"{corner} {mode} nf={size[4]} ({model}): {problem}")
                if failures:
                    print(f"# {device} {width:g} x {length:g} fails", file=sys.stderr)
                    for failure in failures:
                        print(f"#   {failure}", file=sys.stderr)
                else:
                    table[device].append((width, length))

    print("BINS = {")
    for device, pairs in table.items():
        print(f'    "{device}": {{')
        for width in WIDTHS:
            row = [f"({w:g}, {l:g})" for w, l in pairs if w == width]
            if row:
                print("        " + ", ".join(row) + ",")
        print("    },")
    print("}")


if __name__ == "__main__":
    main()
