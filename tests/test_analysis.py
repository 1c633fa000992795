import math
from dataclasses import replace

import pytest

from posboost.analysis import decoder, kit, memory, pump, sizing
from posboost.analysis.devices import ChainDevices, PassDevice, fit_body_effect

FF = 1e-15


# Exercise session of 16 June 2009, Ex. 2

def test_read_charge_sharing():
    assert memory.share(60 * FF, 7500 * FF, 0.0, 2.5) == pytest.approx(-0.020, abs=0.0005)


def test_retention_time():
    # the cell is Ex. 2.1's 60 fF, which Ex. 2.2 does not repeat
    assert memory.retention_time(60 * FF, 10e-15, 0.1) == pytest.approx(0.6)


def test_stored_level_under_body_effect():
    # sqrt(2 phi_F) = 0.77 V is printed, so 2 phi_F = 0.6 V
    assert memory.stored_high(3.0, 3.0, 0.8, 0.5, 0.6) == pytest.approx(1.81, abs=0.005)


def test_stored_level_rejects_the_squared_root():
    physical, other = memory.stored_roots(3.0, 3.0, 0.8, 0.5, 0.6)
    assert other == pytest.approx(3.61, abs=0.01)
    for root, solves in ((physical, True), (other, False)):
        residual = root - (3.0 - memory.threshold(root, 0.8, 0.5, 0.6))
        assert (abs(residual) < 1e-9) is solves


def test_coupling_step():
    # the capacitances are only in a figure; the printed step implies C_GS / (C_C + C_GS) = 0.57
    assert memory.coupling_step(0.57 * FF, 0.43 * FF, -3.0) == pytest.approx(-1.71, abs=0.005)


def test_fall_step_is_ex_2_4_at_cut_off():
    # Ex. 2.3's cell at 1.81 V is cut off with the word line at 3 V, so the whole fall couples
    vt = 3.0 - 1.81
    assert memory.fall_step(0.57 * FF, 0.43 * FF, 1.81, vt, 3.0) == pytest.approx(-1.71, abs=0.005)


# Ex. 1, part 3

def reference_chain():
    first = decoder.Stage("I1", 1, decoder.balanced_alpha(2, 1), 2)
    nand = decoder.Stage("NAND", 2, decoder.balanced_alpha(2, 1, series_n=2), 1)
    return [first, nand, decoder.Stage("I2", 1, 2.0)]


def test_equal_delay_reference():
    stages = reference_chain()
    assert [stage.alpha for stage in stages] == [2, 1, 2]

    # C_ox L^2 = 0.25 fF is implied by S1 = 5.33 from C_in = 4 fF
    s1 = decoder.first_size(stages[0], 4 * FF, 0.25 * FF)
    sizes, delay = decoder.equal_delay(stages, s1, 0.25 * FF, 20 * FF)
    assert sizes == pytest.approx([5.33, 9.48, 11.24], abs=0.01)
    assert decoder.delays(stages, sizes, 0.25 * FF, 20 * FF) == pytest.approx([delay] * 3, rel=1e-9)


def test_equal_delay_with_own_drains():
    stages = [replace(stage, drain_per_s=1.0) for stage in reference_chain()]
    sizes, delay = decoder.equal_delay(stages, 5.0, 0.25 * FF, 20 * FF)
    assert decoder.delays(stages, sizes, 0.25 * FF, 20 * FF) == pytest.approx([delay] * 3, rel=1e-9)


def test_edge_delays_use_the_pull_up_on_a_rising_output():
    stage = decoder.Stage("inverter", 1, 1.0, current=2.0, current_p=1.0)
    falling = decoder.edge_delays([stage], [1.0], 1 * FF, 10 * FF, first_rising=False)
    rising = decoder.edge_delays([stage], [1.0], 1 * FF, 10 * FF, first_rising=True)
    assert rising[0] == pytest.approx(2 * falling[0])


def test_edge_delays_alternate():
    stages = [decoder.Stage(name, 1, 1.0, current=2.0, current_p=1.0) for name in "abc"]
    found = decoder.edge_delays(stages, [1.0, 1.0, 1.0], 1 * FF, 10 * FF, first_rising=True)
    assert found[0] > found[1] < found[2]


def test_edge_delays_need_the_pull_up_current():
    with pytest.raises(ValueError, match="current_p"):
        decoder.edge_delays([decoder.Stage("a")], [1.0], 1 * FF, 10 * FF, first_rising=True)


def test_balanced_alpha():
    assert decoder.balanced_alpha(2, 1, series_p=2) == 4
    assert decoder.balanced_alpha(3, 1, series_n=3) == 1


@pytest.mark.parametrize("stage", [decoder.Stage("a", series=0), decoder.Stage("a", fanout=0),
                                   decoder.Stage("a", alpha=-1.0), decoder.Stage("a", current=0.0),
                                   decoder.Stage("a", wire=float("nan")), decoder.Stage("a", series=1.5)])
def test_garbled_stage(stage):
    with pytest.raises(ValueError):
        decoder.equal_delay([stage], 1.0, 1 * FF, 10 * FF)


def test_empty_chain():
    with pytest.raises(ValueError, match="no stage"):
        decoder.equal_delay([], 1.0, 1 * FF, 10 * FF)


def test_sizes_and_stages_must_match():
    with pytest.raises(ValueError, match="2 sizes for 3 stages"):
        decoder.delays(reference_chain(), [1.0, 1.0], 1 * FF, 10 * FF)


# the terms the reference leaves out

def test_kick_sign_and_size():
    rise = memory.kick(0.46 * FF, 0.126 * FF, 5.4, 1.5, 1.09, 25 * FF, 9.5 * FF)
    hand = (0.46 * (5.4 - 1.5 - 1.09) + 2 * 0.126 * 5.4) / (25 + 9.5)
    assert rise == pytest.approx(hand)
    assert rise > 0


def test_kick_without_a_channel():
    # a word line below VBL + Vt forms no channel, and only the overlaps couple
    assert memory.kick(0.46 * FF, 0.126 * FF, 2.0, 1.5, 1.09, 25 * FF, 9.5 * FF) == pytest.approx(
        2 * 0.126 * 2.0 / 34.5)


def test_zero_read_loses_the_kick():
    zero = memory.read_step(9.5 * FF, 25 * FF, 0.0, 1.5, 0.08)
    one = memory.read_step(9.5 * FF, 25 * FF, 3.0, 1.5, 0.08)
    assert -zero < one
    assert one + zero == pytest.approx(0.16)


def test_fall_step_limits():
    slow = memory.fall_step(0.126 * FF, 10 * FF, 0.0, 0.8, 4.8, 0.46 * FF, 0.0)
    fast = memory.fall_step(0.126 * FF, 10 * FF, 0.0, 0.8, 4.8, 0.46 * FF, 1.0)
    assert slow == pytest.approx(-0.126 * 0.8 / 10.126)
    assert fast == pytest.approx(slow - 0.46 * 4.0 / 10.126)


@pytest.mark.parametrize("share, fails", [(1.0, False), (1.0001, True), (0.0, False), (-0.0001, True)])
def test_channel_share_is_a_fraction(share, fails):
    if fails:
        with pytest.raises(ValueError, match="fraction"):
            memory.fall_step(0.126 * FF, 10 * FF, 0.0, 0.8, 4.8, 0.46 * FF, share)
    else:
        memory.fall_step(0.126 * FF, 10 * FF, 0.0, 0.8, 4.8, 0.46 * FF, share)


@pytest.mark.parametrize("bias, fails", [(-0.6, False), (-0.6001, True)])
def test_threshold_at_the_forward_limit(bias, fails):
    if fails:
        with pytest.raises(ValueError, match="forward"):
            memory.threshold(bias, 0.8, 0.5, 0.6)
    else:
        assert memory.threshold(bias, 0.8, 0.5, 0.6) == pytest.approx(0.8 - 0.5 * math.sqrt(0.6))


@pytest.mark.parametrize("gate, fails", [(0.81, False), (0.79, True)])
def test_stored_level_needs_the_device_on(gate, fails):
    if fails:
        with pytest.raises(ValueError):
            memory.stored_high(gate, 3.0, 0.8, 0.5, 0.6)
    else:
        assert 0 < memory.stored_high(gate, 3.0, 0.8, 0.5, 0.6) < 0.02


def test_stored_level_follows_a_low_bit_line():
    assert memory.stored_high(4.8, 3.0, 0.8, 0.5, 0.6) == 3.0


@pytest.mark.parametrize("value", [float("nan"), float("inf"), -1e-15, 0.0, "10f", None, True])
def test_garbled_capacitance(value):
    with pytest.raises(ValueError):
        memory.share(value, 20 * FF, 0.0, 1.5)


@pytest.mark.parametrize("call", [
    lambda: memory.retention_time(10 * FF, 0.0, 0.1),
    lambda: memory.retention_time(10 * FF, 1e-13, -0.1),
    lambda: memory.kick(-1 * FF, 0.1 * FF, 5.4, 1.5, 1.0, 25 * FF, 10 * FF),
    lambda: memory.coupling_step(1 * FF, 1 * FF, float("nan")),
    lambda: pump.charge_per_edge(-0.2e-12, 3.0, 5.1),
    lambda: pump.output_current(1e-13, 40e6, edges_per_period=0),
    lambda: pump.ripple(0.04, 0.026, 0, 0.01),
])
def test_garbled_inputs(call):
    with pytest.raises(ValueError):
        call()


# pump

def test_hand_step_matches_the_doubler_bench():
    # the doubler bench prints hand_step_mv = 25.926 at 3.6 V with 0.2 pF and 16 pF
    assert pump.step_per_edge(0.2e-12, 16e-12, 3.6, 5.1) == pytest.approx(25.926e-3, abs=1e-6)


def test_refined_step_takes_the_parasitic_off():
    plain = pump.charge_per_edge(0.2e-12, 3.0, 5.1)
    refined = pump.charge_per_edge(0.2e-12, 3.0, 5.1, c_parasitic=38e-15, q_edge=0.01e-12)
    assert plain - refined == pytest.approx(38e-15 * 2.1 + 0.01e-12)


def test_net_loss_is_negative():
    assert pump.charge_per_edge(0.2e-12, 2.85, 5.1, c_parasitic=0.2e-12) < 0


def test_output_current_and_the_load_point_agree():
    load = 3e-6
    vpp = pump.vpp_at_load(load, 25e6, 0.2e-12, 2.85, c_parasitic=38e-15)
    charge = pump.charge_per_edge(0.2e-12, 2.85, vpp, c_parasitic=38e-15)
    assert pump.output_current(charge, 25e6) == pytest.approx(load)


def test_architecture_budget():
    # 40 mV of hysteresis, two edges of 26 mV and a 10 mV droop make 102 mV
    assert pump.ripple(0.040, 0.026, 2, 0.010) == pytest.approx(0.102)


@pytest.mark.parametrize("delay, edges", [(0.0, 0), (4.0e-9, 1), (1 / 240e6, 1), (4.2e-9, 2), (5e-9, 2), (8.4e-9, 3)])
def test_edges_after_trip(delay, edges):
    assert pump.edges_after_trip(delay, 60e6) == edges


# sizing with figures of the kit's kind, written out

def device(corner="tt_3v0", vt0=0.795):
    return PassDevice(corner, vt0, 0.435, 0.585, (), 0.126 * FF, 0.717 * FF, 0.465 * FF, 0.283 * FF, (5.4, 1.5))


def chain(corner="tt_3v0", vdd=3.0):
    return ChainDevices(corner, {vdd: 146.6e-6, 4.8: 297e-6}, {vdd: 63.7e-6, 4.8: 166.9e-6}, 0.70 * FF, 0.29 * FF)


def figures(name="tt_3v0", process="tt", passives="nom", leakage=82e-15, vt0=0.795):
    corner = kit.Corner(name, process, 3.0, 27, passives)
    return sizing.CornerFigures(corner, device(name, vt0), chain(name), leakage)


def test_storage_picks_the_worst_corner_in_either_order():
    mild = figures("tt_3v0", leakage=82e-15)
    harsh = figures("ff_3v0", "ff", "low", leakage=160e-15)
    forwards = sizing.storage([mild, harsh], 25 * FF)
    backwards = sizing.storage([harsh, mild], 25 * FF)
    assert forwards == backwards
    assert forwards[0]["retention"] > sizing.storage([mild], 25 * FF)[0]["retention"]


def test_storage_side_is_the_largest_condition():
    sides, binding, chosen = sizing.storage([figures(leakage=10e-15)], 25 * FF)
    assert binding == "quarter"
    assert chosen == sides["quarter"] == 2.0


def test_retention_just_past_the_limit():
    cell = figures()
    sides, _, _ = sizing.storage([cell], 25 * FF)
    side = sides["retention"]
    at = sizing.retention_time(cell, kit.mim_capacitance(side, side), 25 * FF)
    below = sizing.retention_time(cell, kit.mim_capacitance(side - 0.01, side - 0.01), 25 * FF)
    assert below < sizing.RETENTION <= at


def test_reads_pick_the_worse_read():
    one, zero, _ = sizing.reads(figures(), 9.5 * FF, 25 * FF)
    assert zero < one
    # a lower threshold kicks harder, which helps the '1' and hurts the '0'
    low_one, low_zero, _ = sizing.reads(figures(vt0=0.6), 9.5 * FF, 25 * FF)
    assert low_one > one and low_zero < zero


def test_smallest_side_just_past_a_limit():
    assert sizing._smallest_side(lambda side: side >= 1.505) == pytest.approx(1.51)
    assert sizing._smallest_side(lambda side: side >= 1.5) == pytest.approx(1.5)
    with pytest.raises(ValueError, match="no storage MIM"):
        sizing._smallest_side(lambda side: False)


@pytest.mark.parametrize("width, tabled", [(0.648, 0.42), (0.649, 1), (1.0, 1), (1.414, 1), (1.415, 2), (3.0, 4)])
def test_tabled_width_nearest_by_ratio(width, tabled):
    assert sizing.tabled_width("nfet_g5v0d10v5", width) == tabled


def test_tabled_width_needs_a_width():
    with pytest.raises(ValueError):
        sizing.tabled_width("nfet_g5v0d10v5", 0.0)


def test_chain_keeps_the_shifter_ratio():
    (stages, sizes, delay), (drawn, drawn_sizes, delays), widths = sizing.word_line_chain(chain(), 3.0, 4.8, 10.5 * FF)
    shifter_n, shifter_p = widths[3]
    assert shifter_p <= sizing.SHIFTER_ALPHA * shifter_n + 1e-9
    assert all(value > 0 for value in delays)


def test_shifter_that_cannot_flip():
    strong_p = ChainDevices("x", {3.0: 100e-6, 4.8: 200e-6}, {3.0: 60e-6, 4.8: 500e-6}, 0.7 * FF, 0.29 * FF)
    with pytest.raises(ValueError, match="level shifter.current"):
        sizing.word_line_chain(strong_p, 3.0, 4.8, 10.5 * FF)


def test_enable_path_follows_the_drawn_edges():
    # WLENB falls, EN rises through two pFETs in series, ENB falls, S rises through one pFET, OUTB falls, WL rises
    stages, sizes = sizing.enable_stages(chain(), 3.0, 4.8)
    assert [stage.series_p for stage in stages] == [1, 2, 1, 1, 1, 1]
    assert [stage.series for stage in stages] == [1, 1, 1, 2, 1, 1]
    assert sizes == pytest.approx([4, 0.84, 0.84, 2, 2, 0.84])
    delays = sizing.enable_delays(chain(), 3.0, 4.8, 10.5 * FF)
    assert len(delays) == 6 and all(delay > 0 for delay in delays)


def test_enable_path_takes_the_wiring():
    # a wire on one node slows the stage that drives it and no other
    plain = sizing.enable_delays(chain(), 3.0, 4.8, 10.5 * FF)
    wired = sizing.enable_delays(chain(), 3.0, 4.8, 10.5 * FF, {"EN": 10 * FF})
    assert wired[1] > plain[1]
    assert wired[:1] + wired[2:] == pytest.approx(plain[:1] + plain[2:])


def test_pulse_charge():
    charge, parts = sizing.pulse_charge(chain(), 3.0, 10.5 * FF, 5.1)
    assert charge == pytest.approx(5.1 * sum(parts.values()))
    # the word line carries its load and the output stage's drains, 0.42 um and 1 um at L = 0.5 um
    assert parts["word line"] == pytest.approx(10.5 * FF + chain().c_drain * 1.42 / 0.5)
    wired, wired_parts = sizing.pulse_charge(chain(), 3.0, 10.5 * FF, 5.1, {"OUT": 2 * FF, "WL": 3 * FF})
    assert wired - charge == pytest.approx(5.1 * 5 * FF)


# the kit's files

def test_body_effect_fit():
    points = [(vsb, 0.8 + 0.45 * (math.sqrt(vsb + 0.6) - math.sqrt(0.6))) for vsb in (0, 0.5, 1, 2, 3)]
    assert fit_body_effect(points) == pytest.approx((0.8, 0.45, 0.6), abs=1e-3)


@pytest.mark.parametrize("miss, fails", [(0.018, False), (0.03, True)])
def test_body_effect_fit_inside_and_outside_its_bound(miss, fails):
    points = [(vsb, 0.8 + 0.45 * (math.sqrt(vsb + 0.6) - math.sqrt(0.6))) for vsb in (0, 0.5, 1, 1.5, 2, 2.5, 3, 3.5)]
    points[3] = (points[3][0], points[3][1] + miss * 8 / 7)
    if fails:
        with pytest.raises(ValueError, match="misses"):
            fit_body_effect(points)
    else:
        fit_body_effect(points)


@pytest.mark.parametrize("points", [[(0, 0.8), (1, 1.0)], [(0, 0.8), (1, float("nan")), (2, 1.1)]])
def test_body_effect_fit_garbled(points):
    with pytest.raises(ValueError):
        fit_body_effect(points)


def test_mim_matches_the_doubler_unit():
    assert kit.mim_capacitance(10, 10) == pytest.approx(0.206e-12, rel=0.01)
    assert kit.mim_capacitance(10, 10, "low") < kit.mim_capacitance(10, 10) < kit.mim_capacitance(10, 10, "high")


def test_missing_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(FileNotFoundError, match="sky130A"):
        kit.model_lines("tt")
    with pytest.raises(FileNotFoundError):
        kit.mim_parameters()


def partial_kit(monkeypatch, root, name, text):
    """A kit folder that holds one model file."""
    models = root / "sky130A" / "libs.tech" / "combined" / "continuous"
    models.mkdir(parents=True)
    (models / name).write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(root))


def test_missing_model_file(monkeypatch, tmp_path):
    partial_kit(monkeypatch, tmp_path, "parameters_fet_tt.spice", "* nothing\n")
    with pytest.raises(FileNotFoundError, match="parameters_res_nom"):
        kit.model_lines("tt")


def test_garbled_mim_parameters(monkeypatch, tmp_path):
    partial_kit(monkeypatch, tmp_path, "parameters_cap_nom.spice", ".param sw_cap_mim_ca = 2e-15\n")
    with pytest.raises(ValueError, match="sw_cap_mim_ca"):
        kit.mim_parameters()


@pytest.mark.parametrize("process, passives", [("nokit", "nom"), ("tt", "typ")])
def test_unknown_corner(process, passives):
    with pytest.raises(ValueError):
        kit.model_lines(process, passives)


def test_corners_follow_the_specification():
    corners = {corner.name: corner for corner in kit.corners()}
    assert corners["ff_3v0"] == kit.Corner("ff_3v0", "ff", 3.0, -40.0, "low")
    assert corners["ss_3v6"].passives == "high"
    assert corners["tt_3v0"].passives == "nom"


@pytest.mark.parametrize("text, match", [("", "no corner"), ('[[corner]]\nname = "x"\n', "lacks"),
                                         ("[[corner]\n", "cannot be read")])
def test_garbled_corners(tmp_path, text, match):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ValueError, match=match):
        kit.corners(path)


def test_missing_limits(tmp_path):
    with pytest.raises(FileNotFoundError):
        kit.corners(tmp_path / "missing.toml")


def test_wire_figures_read_the_kit():
    figures = kit.wire_figures()
    assert kit.wire_figure(figures, "defaultareacap", "allm1 metal1") == pytest.approx(25.78e-18)
    assert kit.wire_figure(figures, "defaultsidewall", "allm1 metal1") == pytest.approx(44e-18)
    with pytest.raises(ValueError, match="no defaultareacap for nometal"):
        kit.wire_figure(figures, "defaultareacap", "nometal")
