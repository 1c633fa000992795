import numpy as np
import pytest

import posts
from posboost import devices

VDD = 3.0
ROWS = 8
# (row, VPP, WLEN's 50% rise in ns) of each pulse, as benches/wl_drive.sp gives them
PULSES = [(row, 4.8, 40.0 * row + 5.0) for row in range(ROWS)] + [(3, 5.1, 345.0), (0, 5.4, 405.0)]
CHANGES = [(40.0 * row, row) for row in range(1, ROWS)] + [(320.0, 3), (380.0, 0)]
VPP = [(0.0, 4.8), (322.0, 4.8), (332.0, 5.1), (382.0, 5.1), (392.0, 5.4)]
END = 500.0          # ns
RAMP = 0.4           # ns, 0 to VPP, so 0.32 ns from 10% to 90%
DELAY = 0.5
FALL_DELAY = 0.6
IDLE = 0.2           # nA
CHARGE = {4.8: 0.15, 5.1: 0.16, 5.4: 0.17}      # pC, each pulse
WINDOW = 35.0        # ns, 1 ns before WLEN's rise to 1 ns before the next address change
CELLS = posts.ROOT / "cells"
FIGURES = ["delay_ns", "delay_fall_ns", "rise_ns", "fall_ns", "wl_8ns_v", "wl_20ns_v", "charge_48_pc", "charge_pc",
           "charge_54_pc", "charge_rise_pc", "idle_na", "disturb_v", "oxide_max_v"]


def inner_nets():
    """The nets of wl_drivers and of each row that are no port, as probes below the instance xdrv."""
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


def pulse(rise, vpp, delay=DELAY, fall_delay=FALL_DELAY, top=None, high=None):
    """Up to top (VPP) with its 50% point delay after WLEN's rise, down to high by WLEN's fall, then to 0."""
    fall = rise + 20.0
    top = vpp if top is None else top
    high = top if high is None else high
    return [(rise + delay - RAMP / 2, 0.0), (rise + delay + RAMP / 2, top), (rise + 10.0, top),
            (fall, high), (fall + fall_delay - RAMP / 2, high), (fall + fall_delay + RAMP / 2, 0.0)]


def word_line(row, shaped=None, **options):
    """Row's line over the run, with options for its pulse numbered shaped in PULSES."""
    points = [(0.0, 0.0)]
    for index, (selected, vpp, rise) in enumerate(PULSES):
        if selected == row:
            points += pulse(rise, vpp, **(options if index == shaped else {}))
    return points + [(END, 0.0)]


def source_current(charges=None, falls=None):
    """VPP's source current: the idle current throughout, and a triangle of each pulse's charge while its line
    rises, and of falls[pulse] while it falls."""
    charges = [CHARGE[vpp] for _, vpp, _ in PULSES] if charges is None else charges
    points = [(0.0, -IDLE * 1e-9)]
    for index, (_, _, rise) in enumerate(PULSES):
        edges = [(rise + DELAY, charges[index])]
        if falls:
            edges.append((rise + 20.0 + FALL_DELAY, falls[index]))
        for middle, amount in edges:
            peak = 2 * amount / RAMP * 1e-3
            points += [(middle - RAMP / 2, -IDLE * 1e-9), (middle, -IDLE * 1e-9 - peak),
                       (middle + RAMP / 2, -IDLE * 1e-9)]
    return points + [(END, -IDLE * 1e-9)]


def bump(points, at, height, width=0.2):
    """points with a triangle of height added at the time at."""
    times, levels = zip(*points)
    kept = [(time, level) for time, level in points if abs(time - at) >= width]
    added = [(at + step, float(np.interp(at + step, times, levels)) + height * (step == 0)) for step in (-width, 0, width)]
    return sorted(kept + added)


def shapes(pulses=PULSES, vpp=VPP):
    """Breakpoints of every waveform, in ns: the deck's pulses with ideal lines, inner nets at 0 V."""
    found = {"v(vdd)": constant(VDD), "v(vss)": constant(0.0), "v(vpp)": vpp + [(END, vpp[-1][1])]}
    wlen = [(0.0, 0.0)]
    for _, _, rise in pulses:
        wlen += [(rise - 0.1, 0.0), (rise + 0.1, VDD), (rise + 19.9, VDD), (rise + 20.1, 0.0)]
    found["v(wlen)"] = wlen + [(END, 0.0)]
    for bit in range(3):
        points, before = [(0.0, 0.0)], 0
        for moment, row in CHANGES:
            points += [(moment - 0.1, VDD * (before >> bit & 1)), (moment + 0.1, VDD * (row >> bit & 1))]
            before = row
        found[f"v(a{bit})"] = points + [(END, VDD * (before >> bit & 1))]
    found["i(vvpp)"] = source_current()
    for row in range(ROWS):
        found[f"v(wl{row})"] = word_line(row)
    for net in inner_nets():
        found[f"v(xdrv.{net})"] = constant(0.0)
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
    for name, vpp in (("charge_48_pc", 4.8), ("charge_pc", 5.1), ("charge_54_pc", 5.4)):
        assert found[name] == pytest.approx(CHARGE[vpp] + IDLE * WINDOW * 1e-9, abs=2e-5)
    assert found["charge_rise_pc"] == pytest.approx(CHARGE[5.1] + IDLE * 21e-9, abs=2e-5)
    assert found["idle_na"] == pytest.approx(IDLE, abs=1e-4)
    assert found["disturb_v"] == pytest.approx(0.0, abs=1e-5)
    assert found["oxide_max_v"] == pytest.approx(5.4, abs=1e-4)


def flatten(name):
    """name as signoff rewrites the deck's probe for an extracted block: v(xdrv.x3.outb) is v(xdrv.x3_outb)."""
    if not name.startswith("v(x"):
        return name
    top, _, rest = name[2:-1].partition(".")
    return f"v({top}.{rest.replace('.', '_')})"


def test_extracted_names(tmp_path):
    found = shapes()
    found["v(xdrv.x3.outb)"] = bump(found["v(xdrv.x3.outb)"], 2.0, -0.9)
    result = post(tmp_path, found, rename=flatten)
    assert result["oxide_max_v"] == pytest.approx(5.7, abs=1e-4)
    assert result["delay_ns"] == pytest.approx(DELAY, abs=1e-4)


def test_droop_just_under_the_row(tmp_path):
    found = shapes()
    found["v(wl5)"] = word_line(5, 5, high=4.69)
    result = post(tmp_path, found)
    assert result["wl_20ns_v"] == pytest.approx(4.69, abs=1e-4)
    assert result["wl_8ns_v"] == pytest.approx(4.8, abs=1e-4)


def test_droop_at_8_ns(tmp_path):
    found = shapes()
    found["v(wl2)"] = bump(found["v(wl2)"], PULSES[2][2] + 8.0, -0.5, width=1.0)
    result = post(tmp_path, found)
    assert result["wl_8ns_v"] == pytest.approx(4.3, abs=1e-4)


@pytest.mark.parametrize("rows", [(2, 6), (6, 2)])
def test_slowest_pulse(tmp_path, rows):
    found = shapes()
    found[f"v(wl{rows[0]})"] = word_line(rows[0], rows[0], delay=0.55, fall_delay=0.9)
    found[f"v(wl{rows[1]})"] = word_line(rows[1], rows[1], delay=0.75, fall_delay=0.7)
    result = post(tmp_path, found)
    assert result["delay_ns"] == pytest.approx(0.75, abs=1e-4)
    assert result["delay_fall_ns"] == pytest.approx(0.9, abs=1e-4)


@pytest.mark.parametrize("levels", [(4.75, 4.72), (4.72, 4.75)])
def test_lowest_level(tmp_path, levels):
    found = shapes()
    found["v(wl1)"] = word_line(1, 1, high=levels[0])
    found["v(wl7)"] = word_line(7, 7, high=levels[1])
    assert post(tmp_path, found)["wl_20ns_v"] == pytest.approx(4.72, abs=1e-4)


@pytest.mark.parametrize("shaped", [8, 9])
def test_only_the_lowest_vpp_is_timed(tmp_path, shaped):
    found = shapes()
    row = PULSES[shaped][0]
    found[f"v(wl{row})"] = word_line(row, shaped, delay=2.0, high=3.0)
    result = post(tmp_path, found)
    assert result["delay_ns"] == pytest.approx(DELAY, abs=1e-4)
    assert result["wl_20ns_v"] == pytest.approx(4.8, abs=1e-4)


@pytest.mark.parametrize("charges", [(0.2, 0.18), (0.18, 0.2)])
def test_largest_charge(tmp_path, charges):
    found = shapes()
    per_pulse = [CHARGE[vpp] for _, vpp, _ in PULSES]
    per_pulse[0], per_pulse[7] = charges
    found["i(vvpp)"] = source_current(per_pulse)
    result = post(tmp_path, found)
    assert result["charge_48_pc"] == pytest.approx(0.2 + IDLE * WINDOW * 1e-9, abs=2e-5)
    assert result["charge_pc"] == pytest.approx(CHARGE[5.1] + IDLE * WINDOW * 1e-9, abs=2e-5)
    assert result["charge_54_pc"] == pytest.approx(CHARGE[5.4] + IDLE * WINDOW * 1e-9, abs=2e-5)


def test_each_level_has_its_own_charge(tmp_path):
    found = shapes()
    per_pulse = [CHARGE[vpp] for _, vpp, _ in PULSES]
    per_pulse[8], per_pulse[9] = 0.25, 0.12
    found["i(vvpp)"] = source_current(per_pulse)
    result = post(tmp_path, found)
    assert result["charge_pc"] == pytest.approx(0.25 + IDLE * WINDOW * 1e-9, abs=2e-5)
    assert result["charge_54_pc"] == pytest.approx(0.12 + IDLE * WINDOW * 1e-9, abs=2e-5)
    assert result["charge_48_pc"] == pytest.approx(CHARGE[4.8] + IDLE * WINDOW * 1e-9, abs=2e-5)


def test_rise_charge_leaves_out_the_fall(tmp_path):
    found = shapes()
    found["i(vvpp)"] = source_current([0.2] * len(PULSES), falls=[0.15] * len(PULSES))
    result = post(tmp_path, found)
    assert result["charge_rise_pc"] == pytest.approx(0.2 + IDLE * 21e-9, abs=2e-5)
    assert result["charge_pc"] == pytest.approx(0.35 + IDLE * WINDOW * 1e-9, abs=2e-5)


def test_rise_charge_on_5_1_v_only(tmp_path):
    found = shapes()
    per_pulse = [0.1] * len(PULSES)
    per_pulse[2], per_pulse[9] = 0.3, 0.25
    found["i(vvpp)"] = source_current(per_pulse, falls=[0.05] * len(PULSES))
    assert post(tmp_path, found)["charge_rise_pc"] == pytest.approx(0.1 + IDLE * 21e-9, abs=2e-5)


def test_idle_after_the_ringing(tmp_path):
    # a spike 30 ns after the last pulse is ringing, not idle current
    found = shapes()
    found["i(vvpp)"] = bump(found["i(vvpp)"], PULSES[-1][2] + 50.0, -1e-6, width=0.02)
    assert post(tmp_path, found)["idle_na"] == pytest.approx(IDLE, abs=1e-4)


def test_idle_over_the_last_20_ns(tmp_path):
    found = shapes()
    found["i(vvpp)"] = bump(found["i(vvpp)"], END - 10.0, -1e-9, width=5.0)
    assert post(tmp_path, found)["idle_na"] == pytest.approx(IDLE + 0.25, abs=1e-4)


def test_disturb_just_over_the_row(tmp_path):
    found = shapes()
    found["v(wl5)"] = bump(found["v(wl5)"], PULSES[3][2] + 2.0, 0.11)
    assert post(tmp_path, found)["disturb_v"] == pytest.approx(0.11, abs=1e-4)


def test_disturb_counts_a_dip_below_vss(tmp_path):
    found = shapes()
    found["v(wl2)"] = bump(found["v(wl2)"], PULSES[6][2] + 2.0, -0.12)
    assert post(tmp_path, found)["disturb_v"] == pytest.approx(0.12, abs=1e-4)


@pytest.mark.parametrize("heights", [(0.3, 0.5), (0.5, 0.3)])
def test_highest_disturb(tmp_path, heights):
    found = shapes()
    found["v(wl0)"] = bump(found["v(wl0)"], PULSES[8][2] + 1.0, heights[0])
    found["v(wl6)"] = bump(found["v(wl6)"], PULSES[1][2] + 1.0, heights[1])
    assert post(tmp_path, found)["disturb_v"] == pytest.approx(0.5, abs=1e-4)


def test_disturb_while_vpp_steps(tmp_path):
    found = shapes()
    found["v(wl6)"] = bump(found["v(wl6)"], 326.0, 0.02)
    assert post(tmp_path, found)["disturb_v"] == pytest.approx(0.02, abs=1e-4)


def test_oxide_just_over_the_row(tmp_path):
    found = shapes()
    found["v(xdrv.x2.outb)"] = bump(found["v(xdrv.x2.outb)"], PULSES[9][2] + 20.4, -0.11)
    assert post(tmp_path, found)["oxide_max_v"] == pytest.approx(5.51, abs=1e-4)


@pytest.mark.parametrize("undershoots, worst", [((-1.0, -0.2), 5.8), ((-0.2, -1.0), 6.4)])
def test_highest_oxide(tmp_path, undershoots, worst):
    # at 2 ns VPP is 4.8 V, and at 450 ns 5.4 V
    found = shapes()
    found["v(xdrv.x4.outb)"] = bump(found["v(xdrv.x4.outb)"], 2.0, undershoots[0])
    found["v(xdrv.x6.outb)"] = bump(found["v(xdrv.x6.outb)"], 450.0, undershoots[1])
    assert post(tmp_path, found)["oxide_max_v"] == pytest.approx(worst, abs=1e-4)


@pytest.mark.parametrize("net, level", [("xdrv.x5.gx", 6.2), ("xdrv.a1b", 6.3), ("xdrv.x7.n2", 6.1),
                                        ("xdrv.x0.out", 6.0), ("xdrv.wlenb", 5.9)])
def test_oxide_on_every_kind_of_net(tmp_path, net, level):
    # at 2 ns every gate but those on VDD or VPP is at 0 V
    found = shapes()
    found[f"v({net})"] = bump(found[f"v({net})"], 2.0, level)
    assert post(tmp_path, found)["oxide_max_v"] == pytest.approx(level, abs=1e-4)


def test_line_that_never_rises(tmp_path):
    found = shapes()
    found["v(wl4)"] = constant(0.0)
    result = post(tmp_path, found)
    for name in ("delay_ns", "delay_fall_ns", "rise_ns", "fall_ns"):
        assert result[name] == pytest.approx(END, abs=1e-3)
    assert result["wl_8ns_v"] == pytest.approx(0.0, abs=1e-6)
    assert result["wl_20ns_v"] == pytest.approx(0.0, abs=1e-6)


def test_line_that_stops_short(tmp_path):
    # 80% of VPP: the 50% point comes, the 90% one does not
    found = shapes()
    found["v(wl3)"] = word_line(3, 3, top=3.84)
    result = post(tmp_path, found)
    assert result["delay_ns"] < 1
    assert result["rise_ns"] == pytest.approx(END, abs=1e-3)
    assert result["fall_ns"] == pytest.approx(END, abs=1e-3)
    assert result["wl_20ns_v"] == pytest.approx(3.84, abs=1e-4)


def test_line_that_never_falls(tmp_path):
    found = shapes()
    points = pulse(PULSES[6][2], 4.8)
    found["v(wl6)"] = [(0.0, 0.0)] + points[:3] + [(END, 4.8)]
    result = post(tmp_path, found)
    assert result["delay_ns"] == pytest.approx(DELAY, abs=1e-4)
    assert result["delay_fall_ns"] == pytest.approx(END, abs=1e-3)
    assert result["fall_ns"] == pytest.approx(END, abs=1e-3)


def missing_file(folder):
    pass


def missing_line_column(folder):
    found = shapes()
    write(folder, found, names=[name for name in ["time"] + list(found) if name != "v(wl3)"])


def missing_oxide_column(folder):
    found = shapes()
    write(folder, found, names=[name for name in ["time"] + list(found) if name != "v(xdrv.x5.gx)"])


def garbled(folder):
    write(folder, shapes())
    path = folder / "wl_drive.txt"
    lines = path.read_text().splitlines()
    lines[40] = " ".join(lines[40].split()[:-3])
    path.write_text("\n".join(lines) + "\n")


def seven_rows_on_4_8_v(folder):
    write(folder, shapes(pulses=[entry for entry in PULSES if entry[2] != 285.0]))


def no_pulse_on_5_4_v(folder):
    write(folder, shapes(pulses=PULSES[:-1]))


def vpp_between_levels(folder):
    write(folder, shapes(vpp=[(0.0, 4.8), (322.0, 4.8), (332.0, 5.0), (382.0, 5.0), (392.0, 5.4)]))


def vpp_moving_in_a_pulse(folder):
    write(folder, shapes(vpp=[(0.0, 4.8), (322.0, 4.8), (332.0, 5.1), (350.0, 5.1), (352.0, 5.11), (382.0, 5.11),
                              (392.0, 5.4)]))


def vpp_low_when_idle(folder):
    write(folder, shapes(vpp=VPP + [(470.0, 5.4), (475.0, 5.1)]))


def short_quiet_window(folder):
    found = {name: [point for point in points if point[0] < 490] + [(490.0, points[-1][1])]
             for name, points in shapes().items()}
    write(folder, found)


@pytest.mark.parametrize("build, words", [
    (missing_file, "cannot read"), (missing_line_column, "no column v(wl3)"),
    (missing_oxide_column, "no column v(xdrv.x5.gx)"), (garbled, "wl_drive.txt"),
    (seven_rows_on_4_8_v, "select rows"), (no_pulse_on_5_4_v, "no pulse on VPP of 5.4"),
    (vpp_between_levels, "not one of"), (vpp_moving_in_a_pulse, "VPP moves"),
    (vpp_low_when_idle, "idle window"), (short_quiet_window, "idle window")])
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


@pytest.mark.parametrize("offset, fails", [(0.004, False), (0.006, True), (-0.006, True)])
def test_level_of_vpp_at_a_rise(tmp_path, offset, fails):
    level = 5.1 + offset
    write(tmp_path, shapes(vpp=[(0.0, 4.8), (322.0, 4.8), (332.0, level), (382.0, level), (392.0, 5.4)]))
    result = run(tmp_path)
    assert (result.returncode != 0) == fails
    assert ("not one of" in result.stderr) == fails


@pytest.mark.parametrize("step, fails", [(0.0009, False), (0.0011, True)])
def test_vpp_flat_over_a_pulse(tmp_path, step, fails):
    write(tmp_path, shapes(vpp=[(0.0, 4.8), (322.0, 4.8), (332.0, 5.1), (350.0, 5.1), (352.0, 5.1 + step),
                                (382.0, 5.1 + step), (392.0, 5.4)]))
    result = run(tmp_path)
    assert (result.returncode != 0) == fails
    assert ("VPP moves" in result.stderr) == fails
