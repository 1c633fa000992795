import numpy as np
import pytest

import posts
from posboost import devices

VDD = 3.0
SIDES = {"lo": 4.8, "mid": 5.1, "hi": 5.4}
ROWS = 8
END = 380.0          # ns
RAMP = 0.4           # ns, 0 to VPP, so 0.32 ns from 10% to 90%
DELAY = 0.5
FALL_DELAY = 0.6
IDLE = {"lo": 0.1, "mid": 0.2, "hi": 0.3}           # nA
CHARGE = {"lo": 0.15, "mid": 0.16, "hi": 0.17}      # pC, each pulse
WINDOW = 35.0        # ns, 1 ns before WLEN's rise to 1 ns before the next address change
CELLS = posts.ROOT / "cells"
FIGURES = ["delay_ns", "delay_fall_ns", "rise_ns", "fall_ns", "wl_8ns_v", "wl_20ns_v", "charge_48_pc", "charge_pc",
           "charge_54_pc", "charge_rise_pc", "idle_na", "disturb_v", "oxide_max_v"]


def rise_of(row):
    """WLEN's 50% rise for row, in ns; the row is addressed 5 ns before and WLEN falls 20 ns after."""
    return 40.0 * row + 5.0


def inner_nets():
    """The nets of wl_drivers and of each row that are no port, as probes below the instance x<side>."""
    block = CELLS / "wl_drivers"
    ports, listed = devices.load(block)[:2]
    nets = {net for device in listed for net in (device.drain, device.gate, device.source, device.body)}
    probes = [net.lower() for net in sorted(nets - set(ports))]
    for instance in devices.instances(block):
        row_ports, row_listed = devices.load(CELLS / instance.cell)[:2]
        nets = {net for device in row_listed for net in (device.drain, device.gate, device.source, device.body)}
        probes += [f"{instance.name.lower()}.{net.lower()}" for net in sorted(nets - set(row_ports))]
    return probes


def constant(level):
    return [(0.0, level), (END, level)]


def word_line(row, vpp, delay=DELAY, fall_delay=FALL_DELAY, top=None, high=None):
    """Up to top (VPP) with its 50% point delay after WLEN's rise, down to high by WLEN's fall, then to 0."""
    rise = rise_of(row)
    fall = rise + 20.0
    top = vpp if top is None else top
    high = top if high is None else high
    return [(0.0, 0.0), (rise + delay - RAMP / 2, 0.0), (rise + delay + RAMP / 2, top), (rise + 10.0, top),
            (fall, high), (fall + fall_delay - RAMP / 2, high), (fall + fall_delay + RAMP / 2, 0.0), (END, 0.0)]


def source_current(idle, charges, delay=DELAY, falls=None):
    """The VPP source's current: idle throughout, and a triangle of each row's charge while its line rises,
    and of falls[row] while it falls."""
    points = [(0.0, -idle * 1e-9)]
    for row, charge in enumerate(charges):
        edges = [(rise_of(row) + delay, charge)]
        if falls:
            edges.append((rise_of(row) + 20.0 + FALL_DELAY, falls[row]))
        for middle, amount in edges:
            peak = 2 * amount / RAMP * 1e-3
            points += [(middle - RAMP / 2, -idle * 1e-9), (middle, -idle * 1e-9 - peak),
                       (middle + RAMP / 2, -idle * 1e-9)]
    return points + [(END, -idle * 1e-9)]


def bump(points, at, height, width=0.2):
    """points with a triangle of height added at the time at."""
    times, levels = zip(*points)
    kept = [(time, level) for time, level in points if abs(time - at) >= width]
    added = [(at + step, float(np.interp(at + step, times, levels)) + height * (step == 0)) for step in (-width, 0, width)]
    return sorted(kept + added)


def shapes():
    """Breakpoints of every waveform, in ns: every row pulsed in turn with ideal lines, inner nets at 0 V."""
    found = {"v(vdd)": constant(VDD), "v(vss)": constant(0.0)}
    wlen = [(0.0, 0.0)]
    for row in range(ROWS):
        rise = rise_of(row)
        wlen += [(rise - 0.1, 0.0), (rise + 0.1, VDD), (rise + 19.9, VDD), (rise + 20.1, 0.0)]
    found["v(wlen)"] = wlen + [(END, 0.0)]
    for bit in range(3):
        points = [(0.0, 0.0)]
        for row in range(1, ROWS):
            before, after = (row - 1) >> bit & 1, row >> bit & 1
            points += [(40.0 * row - 0.1, VDD * before), (40.0 * row + 0.1, VDD * after)]
        found[f"v(a{bit})"] = points + [(END, VDD * (ROWS - 1 >> bit & 1))]
    for side, vpp in SIDES.items():
        found[f"i(v{side})"] = source_current(IDLE[side], [CHARGE[side]] * ROWS)
        found[f"v(vpp_{side})"] = constant(vpp)
        for row in range(ROWS):
            found[f"v(wl{row}_{side})"] = word_line(row, vpp)
        for net in inner_nets():
            found[f"v(x{side}.{net})"] = constant(0.0)
    return found


def write(folder, found, names=None, rename=None):
    """The waveforms on a grid of every breakpoint, so that linear interpolation gives them exactly."""
    breaks = [time for points in found.values() for time, _ in points]
    grid = np.unique(np.round(np.concatenate([np.arange(0.0, max(breaks), 1.0), breaks]), 6))
    waves = {"time": grid * 1e-9} | {name: np.interp(grid, *zip(*points)) for name, points in found.items()}
    names = ["time"] + list(found) if names is None else names
    if rename:
        waves = {rename(name): wave for name, wave in waves.items()}
        names = [rename(name) for name in names]
    posts.write(folder, "wl_drive.txt", waves, " ".join(names))


def run(folder, vdd=VDD):
    return posts.run("wl_drive.py", folder, vdd)


def post(folder, found, **options):
    write(folder, found, **options)
    return posts.figures(run(folder), FIGURES)


def test_ideal_lines(tmp_path):
    found = post(tmp_path, shapes())
    assert found["delay_ns"] == pytest.approx(DELAY, abs=1e-4)
    assert found["delay_fall_ns"] == pytest.approx(FALL_DELAY, abs=1e-4)
    assert found["rise_ns"] == pytest.approx(0.8 * RAMP, abs=1e-4)
    assert found["fall_ns"] == pytest.approx(0.8 * RAMP, abs=1e-4)
    assert found["wl_8ns_v"] == pytest.approx(4.8, abs=1e-4)
    assert found["wl_20ns_v"] == pytest.approx(4.8, abs=1e-4)
    for name, side in (("charge_48_pc", "lo"), ("charge_pc", "mid"), ("charge_54_pc", "hi")):
        assert found[name] == pytest.approx(CHARGE[side] + IDLE[side] * WINDOW * 1e-9, abs=2e-5)
    assert found["idle_na"] == pytest.approx(IDLE["hi"], abs=1e-4)
    assert found["disturb_v"] == pytest.approx(0.0, abs=1e-5)
    assert found["oxide_max_v"] == pytest.approx(5.4, abs=1e-4)


def flatten(name):
    """name as signoff rewrites the deck's probe for an extracted block: v(xhi.x3.outb) is v(xhi.x3_outb)."""
    if not name.startswith("v(x"):
        return name
    top, _, rest = name[2:-1].partition(".")
    return f"v({top}.{rest.replace('.', '_')})"


def test_extracted_names(tmp_path):
    found = shapes()
    found["v(xhi.x3.outb)"] = bump(found["v(xhi.x3.outb)"], 2.0, -0.3)
    result = post(tmp_path, found, rename=flatten)
    assert result["oxide_max_v"] == pytest.approx(5.7, abs=1e-4)
    assert result["delay_ns"] == pytest.approx(DELAY, abs=1e-4)


def test_droop_just_under_the_row(tmp_path):
    found = shapes()
    found["v(wl5_lo)"] = word_line(5, 4.8, high=4.69)
    result = post(tmp_path, found)
    assert result["wl_20ns_v"] == pytest.approx(4.69, abs=1e-4)
    assert result["wl_8ns_v"] == pytest.approx(4.8, abs=1e-4)


def test_droop_at_8_ns(tmp_path):
    found = shapes()
    found["v(wl2_lo)"] = bump(found["v(wl2_lo)"], rise_of(2) + 8.0, -0.5, width=1.0)
    result = post(tmp_path, found)
    assert result["wl_8ns_v"] == pytest.approx(4.3, abs=1e-4)


@pytest.mark.parametrize("rows", [(2, 6), (6, 2)])
def test_slowest_pulse(tmp_path, rows):
    found = shapes()
    found[f"v(wl{rows[0]}_lo)"] = word_line(rows[0], 4.8, delay=0.55, fall_delay=0.9)
    found[f"v(wl{rows[1]}_lo)"] = word_line(rows[1], 4.8, delay=0.75, fall_delay=0.7)
    result = post(tmp_path, found)
    assert result["delay_ns"] == pytest.approx(0.75, abs=1e-4)
    assert result["delay_fall_ns"] == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("levels", [(4.75, 4.72), (4.72, 4.75)])
def test_lowest_level(tmp_path, levels):
    found = shapes()
    found["v(wl1_lo)"] = word_line(1, 4.8, high=levels[0])
    found["v(wl7_lo)"] = word_line(7, 4.8, high=levels[1])
    assert post(tmp_path, found)["wl_20ns_v"] == pytest.approx(4.72, abs=1e-4)


def test_only_the_low_instance_is_timed(tmp_path):
    found = shapes()
    found["v(wl3_hi)"] = word_line(3, 5.4, delay=2.0)
    assert post(tmp_path, found)["delay_ns"] == pytest.approx(DELAY, abs=1e-4)


@pytest.mark.parametrize("charges", [(0.2, 0.18), (0.18, 0.2)])
def test_largest_charge(tmp_path, charges):
    found = shapes()
    per_row = [CHARGE["mid"]] * ROWS
    per_row[0], per_row[7] = charges
    found["i(vmid)"] = source_current(IDLE["mid"], per_row)
    result = post(tmp_path, found)
    assert result["charge_pc"] == pytest.approx(0.2 + IDLE["mid"] * WINDOW * 1e-9, abs=2e-5)
    assert result["charge_48_pc"] == pytest.approx(CHARGE["lo"], abs=2e-5)


def test_rise_charge_leaves_out_the_fall(tmp_path):
    found = shapes()
    found["i(vmid)"] = source_current(IDLE["mid"], [0.2] * ROWS, falls=[0.15] * ROWS)
    result = post(tmp_path, found)
    assert result["charge_rise_pc"] == pytest.approx(0.2 + IDLE["mid"] * 21e-9, abs=2e-5)
    assert result["charge_pc"] == pytest.approx(0.35 + IDLE["mid"] * WINDOW * 1e-9, abs=2e-5)


@pytest.mark.parametrize("rises", [(0.21, 0.19), (0.19, 0.21)])
def test_largest_rise_charge(tmp_path, rises):
    found = shapes()
    per_row = [0.1] * ROWS
    per_row[2], per_row[5] = rises
    found["i(vmid)"] = source_current(IDLE["mid"], per_row, falls=[0.3] * ROWS)
    assert post(tmp_path, found)["charge_rise_pc"] == pytest.approx(0.21 + IDLE["mid"] * 21e-9, abs=2e-5)


def test_idle_from_the_high_source(tmp_path):
    found = shapes()
    found["i(vlo)"] = source_current(5.0, [CHARGE["lo"]] * ROWS)
    assert post(tmp_path, found)["idle_na"] == pytest.approx(IDLE["hi"], abs=1e-4)


def test_idle_after_the_ringing(tmp_path):
    # a spike 30 ns after the last pulse is ringing, not idle current
    found = shapes()
    found["i(vhi)"] = bump(found["i(vhi)"], rise_of(ROWS - 1) + 50.0, -1e-6, width=0.02)
    assert post(tmp_path, found)["idle_na"] == pytest.approx(IDLE["hi"], abs=1e-4)


def test_idle_over_the_last_20_ns(tmp_path):
    found = shapes()
    found["i(vhi)"] = bump(found["i(vhi)"], END - 10.0, -1e-9, width=5.0)
    assert post(tmp_path, found)["idle_na"] == pytest.approx(IDLE["hi"] + 0.25, abs=1e-4)


def test_disturb_just_over_the_row(tmp_path):
    found = shapes()
    found["v(wl5_mid)"] = bump(found["v(wl5_mid)"], rise_of(3) + 2.0, 0.11)
    assert post(tmp_path, found)["disturb_v"] == pytest.approx(0.11, abs=1e-4)


def test_disturb_counts_a_dip_below_vss(tmp_path):
    found = shapes()
    found["v(wl2_lo)"] = bump(found["v(wl2_lo)"], rise_of(6) + 2.0, -0.12)
    assert post(tmp_path, found)["disturb_v"] == pytest.approx(0.12, abs=1e-4)


@pytest.mark.parametrize("sides", [("lo", "hi"), ("hi", "lo")])
def test_highest_disturb_over_instances(tmp_path, sides):
    found = shapes()
    found[f"v(wl0_{sides[0]})"] = bump(found[f"v(wl0_{sides[0]})"], rise_of(4) + 1.0, 0.3)
    found[f"v(wl6_{sides[1]})"] = bump(found[f"v(wl6_{sides[1]})"], rise_of(1) + 1.0, 0.5)
    assert post(tmp_path, found)["disturb_v"] == pytest.approx(0.5, abs=1e-4)


def test_oxide_just_over_the_row(tmp_path):
    found = shapes()
    found["v(xhi.x2.outb)"] = bump(found["v(xhi.x2.outb)"], rise_of(2) + 20.4, -0.11)
    assert post(tmp_path, found)["oxide_max_v"] == pytest.approx(5.51, abs=1e-4)


@pytest.mark.parametrize("undershoots, worst", [((-1.0, -0.2), 5.8), ((-0.2, -1.0), 6.4)])
def test_highest_oxide_over_instances(tmp_path, undershoots, worst):
    found = shapes()
    found["v(xlo.x4.outb)"] = bump(found["v(xlo.x4.outb)"], 2.0, undershoots[0])
    found["v(xhi.x6.outb)"] = bump(found["v(xhi.x6.outb)"], 2.0, undershoots[1])
    assert post(tmp_path, found)["oxide_max_v"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("net, level", [("xmid.x5.gx", 6.2), ("xlo.a1b", 6.3), ("xhi.x7.n2", 6.1),
                                        ("xhi.x0.out", 6.0), ("xmid.wlenb", 5.9)])
def test_oxide_on_every_kind_of_net(tmp_path, net, level):
    # at 2 ns every gate but those on VDD or VPP is at 0 V
    found = shapes()
    found[f"v({net})"] = bump(found[f"v({net})"], 2.0, level)
    assert post(tmp_path, found)["oxide_max_v"] == pytest.approx(level, abs=1e-4)


def test_line_that_never_rises(tmp_path):
    found = shapes()
    found["v(wl4_lo)"] = constant(0.0)
    result = post(tmp_path, found)
    for name in ("delay_ns", "delay_fall_ns", "rise_ns", "fall_ns"):
        assert result[name] == pytest.approx(END, abs=1e-3)
    assert result["wl_8ns_v"] == pytest.approx(0.0, abs=1e-6)
    assert result["wl_20ns_v"] == pytest.approx(0.0, abs=1e-6)


def test_line_that_stops_short(tmp_path):
    # 80% of VPP: the 50% point comes, the 90% one does not
    found = shapes()
    found["v(wl3_lo)"] = word_line(3, 4.8, top=3.84)
    result = post(tmp_path, found)
    assert result["delay_ns"] < 1
    assert result["rise_ns"] == pytest.approx(END, abs=1e-3)
    assert result["fall_ns"] == pytest.approx(END, abs=1e-3)
    assert result["wl_20ns_v"] == pytest.approx(3.84, abs=1e-4)


def test_line_that_never_falls(tmp_path):
    found = shapes()
    points = word_line(6, 4.8)
    found["v(wl6_lo)"] = points[:4] + [(END, 4.8)]
    result = post(tmp_path, found)
    assert result["delay_ns"] == pytest.approx(DELAY, abs=1e-4)
    assert result["delay_fall_ns"] == pytest.approx(END, abs=1e-3)
    assert result["fall_ns"] == pytest.approx(END, abs=1e-3)


def missing_file(folder):
    pass


def missing_line_column(folder):
    found = shapes()
    write(folder, found, names=[name for name in ["time"] + list(found) if name != "v(wl3_mid)"])


def missing_oxide_column(folder):
    found = shapes()
    write(folder, found, names=[name for name in ["time"] + list(found) if name != "v(xmid.x5.gx)"])


def garbled(folder):
    write(folder, shapes())
    path = folder / "wl_drive.txt"
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-3])
    path.write_text("\n".join(lines) + "\n")


def seven_pulses(folder):
    found = shapes()
    found["v(wlen)"] = [point for point in found["v(wlen)"] if not 280 < point[0] < 310]
    write(folder, found)


def short_quiet_window(folder):
    found = {name: [point for point in points if point[0] < 370] + [(370.0, points[-1][1])]
             for name, points in shapes().items()}
    write(folder, found)


@pytest.mark.parametrize("build, words", [
    (missing_file, "cannot read"), (missing_line_column, "no column v(wl3_mid)"),
    (missing_oxide_column, "no column v(xmid.x5.gx)"), (garbled, "wl_drive.txt"),
    (seven_pulses, "WLEN"), (short_quiet_window, "idle window")])
def test_bad_file(tmp_path, build, words):
    build(tmp_path)
    result = run(tmp_path)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert len(result.stderr.strip().splitlines()) == 1
    assert words in result.stderr


@pytest.mark.parametrize("name", ["SIGNOFF_DIR", "SIGNOFF_VDD"])
def test_missing_environment(tmp_path, name):
    write(tmp_path, shapes())
    result = run(None) if name == "SIGNOFF_DIR" else run(tmp_path, vdd=None)
    assert result.returncode != 0
    assert "=" not in result.stdout
    assert name in result.stderr
