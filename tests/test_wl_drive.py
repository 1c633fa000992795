"""wl_drive on the extracted wl_drivers against the hand figures: WLEN to the selected word line, and the
charge that one word-line pulse draws from VPP, each with the extracted wiring of row 0's nodes."""

import re
from pathlib import Path

import pytest

import runs
from posboost.analysis import devices, kit, sizing
from runs import figure

CORNER = "tt_3v0"
WORD_LINE = 10.62e-15             # wl_drive's load on each word line, besides its extracted wiring

# the extracted row 0 names its nodes so: x0_en is EN of instance X0, and the word line is WL0
NODES = {"WLENB": "wlenb", "EN": "x0_en", "ENB": "x0_enb", "S": "x0_s", "OUTB": "x0_outb", "OUT": "x0_out",
         "WL": "WL0"}

# ngspice over hand; the hand figures take step inputs and leave out the current that flows through both
# devices of a stage while it switches. The windows hold half and twice the ratios of the extracted run at
# db33546 outside (signoff sim signoff/posboost.toml wl_drive --corner tt_3v0: delay 1.72, charge 1.84 at 5.1 V
# over the pulse and 1.66 over the rise).
WINDOWS = {
    "delay_ns": (1.1, 2.4),
    "charge_48_pc": (1.25, 2.6),
    "charge_pc": (1.25, 2.6),
    "charge_54_pc": (1.25, 2.6),
    "charge_rise_pc": (1.2, 2.4),
}
CHARGE_VPP = {"charge_48_pc": sizing.VPP_LOW, "charge_pc": sizing.VPP_REGULATED, "charge_54_pc": sizing.VPP_HIGH}

SAMPLE = """\
delay_ns = {delay}
delay_fall_ns = 2.61783
rise_ns = 0.36056
wl_20ns_v = 4.80000
charge_48_pc = {charge_48}
charge_pc = {charge}
charge_54_pc = {charge_54}
charge_rise_pc = {charge_rise}
idle_na = 0.21167
disturb_v = 0.00001
oxide_max_v = 5.45357
"""
HAND = {"delay_ns": 1.5, "charge_48_pc": 0.17, "charge_pc": 0.18, "charge_54_pc": 0.19, "charge_rise_pc": 0.12}


def sample(delay=2.4707, charge_48=0.31623, charge=0.34383, charge_54=0.373, charge_rise=0.197):
    text = SAMPLE.format(delay=delay, charge_48=charge_48, charge=charge, charge_54=charge_54, charge_rise=charge_rise)
    return runs.parse(text, "sample")


def wiring(netlist):
    """Row 0's wire on each node of NODES, in F: every capacitor of the extracted netlist on the node."""
    found = dict.fromkeys(NODES, 0.0)
    names = {net.lower(): node for node, net in NODES.items()}
    for line in Path(netlist).read_text().splitlines():
        if not re.match(r"C\S*\s", line):
            continue
        _, a, b, value = line.split()[:4]
        for net in (a.lower(), b.lower()):
            if net in names:
                found[names[net]] += float(value)
    empty = [node for node, value in found.items() if value <= 0]
    if empty:
        raise ValueError(f"{netlist} has no wiring on {', '.join(NODES[node] for node in empty)}")
    return found


def hand_figures(tmp_path, wires):
    corner = {entry.name: entry for entry in kit.corners()}[CORNER]
    chain = devices.chain_devices(corner, tmp_path, (corner.vdd, sizing.VPP_LOW))
    found = {"delay_ns": sum(sizing.enable_delays(chain, corner.vdd, sizing.VPP_LOW, WORD_LINE, wires)) * 1e9}
    for name, vpp in CHARGE_VPP.items():
        found[name] = sizing.pulse_charge(chain, corner.vdd, WORD_LINE, vpp, wires)[0] * 1e12

    # the rise charges the word line and OUT
    parts = sizing.pulse_charge(chain, corner.vdd, WORD_LINE, sizing.VPP_REGULATED, wires)[1]
    found["charge_rise_pc"] = (parts["word line"] + parts["OUT"]) * sizing.VPP_REGULATED * 1e12
    return found


def misses(found, hand):
    """What differs from the hand figures, as text; empty when all agree."""
    wrong = []
    for name, (low, high) in WINDOWS.items():
        ratio = figure(found, name) / hand[name]
        if not low <= ratio <= high:
            wrong.append(f"{name} is {ratio:.2f} times the hand figure {hand[name]:.4g}, outside {low} to {high}")
    return wrong


def test_drive_matches_hand(tmp_path):
    found = runs.read("wl_drive", CORNER)
    hand = hand_figures(tmp_path, wiring(runs.folder("wl_drive", CORNER) / "cells.spice"))
    wrong = misses(found, hand)
    assert not wrong, "\n".join(wrong) + f"\n{found}"


def test_sample_agrees():
    assert misses(sample(), HAND) == []


@pytest.mark.parametrize("factor", [0.5, 2])
def test_delay_off_by_two_fails(factor):
    wrong = misses(sample(delay=2.4707 * factor), HAND)
    assert [line.split()[0] for line in wrong] == ["delay_ns"]


@pytest.mark.parametrize("factor", [0.5, 2])
def test_charge_off_by_two_fails(factor):
    wrong = misses(sample(charge=0.34383 * factor), HAND)
    assert [line.split()[0] for line in wrong] == ["charge_pc"]


@pytest.mark.parametrize("factor", [0.5, 2])
def test_rise_charge_off_by_two_fails(factor):
    wrong = misses(sample(charge_rise=0.197 * factor), HAND)
    assert [line.split()[0] for line in wrong] == ["charge_rise_pc"]


def test_missing_figure_fails():
    found = sample()
    del found["charge_pc"]
    with pytest.raises(ValueError, match="charge_pc is missing"):
        misses(found, HAND)


def test_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        misses(sample(delay="2.47o7"), HAND)


def test_netlist_without_a_node_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted\nCw0 x0_en VSS 1e-15\nCw1 x0_outb VPP 2e-15\n")
    with pytest.raises(ValueError, match="no wiring on wlenb"):
        wiring(netlist)


def test_wiring_adds_both_ends(tmp_path):
    netlist = tmp_path / "cells.spice"
    lines = [f"Cw{index} {net} VSS 1e-15" for index, net in enumerate(NODES.values())]
    netlist.write_text("\n".join(["* extracted", *lines, "Cw9 x0_outb x0_out 2e-15", "XM1 a b c d model"]) + "\n")
    found = wiring(netlist)
    assert found["OUTB"] == pytest.approx(3e-15)
    assert found["OUT"] == pytest.approx(3e-15)
    assert found["WL"] == pytest.approx(1e-15)


def test_missing_run_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "posboost")
    with pytest.raises(pytest.fail.Exception, match="signoff run signoff/posboost.toml"):
        test_drive_matches_hand(tmp_path)
