"""pump_load and pump_idle on the extracted vpp_pump against hand sums: the load window's ripple against the
terms of the ripple budget, and the idle current against the currents of the sub-cells."""

import pytest

import runs
from runs import figure

# the ripple at the corner of the largest ripple, and the idle current at the typical corner
RIPPLE_CORNER = "tt_3v6"
IDLE_CORNER = "tt_3v0"
RIPPLE = 0.25
IDLE = 0.3

LOAD_SAMPLE = """\
ripple_v = {ripple}
hysteresis_mv = {hysteresis}
edges_after_trip = {edges}
step_per_edge_mv = {step}
wl_droop_mv = {droop}
edge_dip_mv = {dip}
"""
IDLE_SAMPLE = """\
idd_ua = {idd}
cycle_us = {cycle}
burst_ns = {burst}
tail_pc = {tail}
"""
TRIP_SAMPLE = """\
idiv_ua = {idiv}
icmp_ua = {icmp}
"""
LOOP_SAMPLE = """\
join_running_ua = {join}
clocks_running_ua = {clocks}
"""


def ripple_terms(load):
    """The load window's ripple and the budget's terms, in V: the comparator's span between its switching
    points, the edges after the stop at the step per edge, one word line's droop and the dip of a burst's
    first edges."""
    terms = {
        "hysteresis": figure(load, "hysteresis_mv") * 1e-3,
        "edges": figure(load, "edges_after_trip") * figure(load, "step_per_edge_mv") * 1e-3,
        "droop": figure(load, "wl_droop_mv") * 1e-3,
        "dip": figure(load, "edge_dip_mv") * 1e-3,
    }
    return figure(load, "ripple_v"), terms


def ripple_misses(load):
    measured, terms = ripple_terms(load)
    hand = sum(terms.values())
    if not (hand > 0 and abs(measured / hand - 1) <= RIPPLE):
        parts = ", ".join(f"{name} {value * 1e3:.1f}" for name, value in terms.items())
        return [f"the ripple {measured * 1e3:.1f} mV is not within {RIPPLE:.0%} of the budget's sum "
                f"{hand * 1e3:.1f} mV ({parts}, mV)"]
    return []


def idle_terms(idle, trip, loop):
    """The idle current's hand terms, in uA: the comparator and the divider from reg_trip; the oscillator,
    the clocks and pump_join while running, from reg_loop, for the share of the cycle that the burst takes;
    and the charge of the stop's tail, which no sub-cell's bench prints, over the cycle."""
    cycle = figure(idle, "cycle_us")
    if not cycle > 0:
        raise ValueError(f"the cycle of {cycle} us is not positive")
    share = figure(idle, "burst_ns") * 1e-3 / cycle
    return {
        "comparator": figure(trip, "icmp_ua"),
        "divider": figure(trip, "idiv_ua"),
        "running": share * (figure(loop, "clocks_running_ua") + figure(loop, "join_running_ua")),
        "tail": figure(idle, "tail_pc") / cycle,
    }


def idle_misses(idle, trip, loop):
    measured, terms = figure(idle, "idd_ua"), idle_terms(idle, trip, loop)
    hand = sum(terms.values())
    if not (hand > 0 and abs(measured / hand - 1) <= IDLE):
        parts = ", ".join(f"{name} {value:.2f}" for name, value in terms.items())
        return [f"the idle current {measured:.2f} uA is not within {IDLE:.0%} of the sub-cells' sum "
                f"{hand:.2f} uA ({parts}, uA)"]
    return []


def test_load_ripple_matches_its_budget():
    load = runs.read("pump_load", RIPPLE_CORNER)
    wrong = ripple_misses(load)
    assert not wrong, "\n".join(wrong) + f"\n{load}"


def test_idle_current_matches_the_sub_cells():
    idle = runs.read("pump_idle", IDLE_CORNER)
    trip = runs.read("reg_trip", IDLE_CORNER)
    loop = runs.read("reg_loop", f"{IDLE_CORNER}_noise_0")
    wrong = idle_misses(idle, trip, loop)
    assert not wrong, "\n".join(wrong) + f"\n{idle}"


# the figures of pump_load at tt_3v0 in a first run of this bench: 71.3 mV against a sum of 74.8 mV
def load_sample(ripple=0.07127, hysteresis=57.110, edges=1, step=3.522, droop=11.642, dip=2.566):
    return runs.parse(LOAD_SAMPLE.format(ripple=ripple, hysteresis=hysteresis, edges=edges, step=step,
                                         droop=droop, dip=dip), "sample")


def test_ripple_sample_agrees():
    assert ripple_misses(load_sample()) == []


@pytest.mark.parametrize("factor", [0.5, 2])
def test_ripple_off_by_two_fails(factor):
    assert ripple_misses(load_sample(ripple=0.07127 * factor))


@pytest.mark.parametrize("factor, fails", [(1.24, False), (1.26, True), (0.76, False), (0.74, True)])
def test_ripple_just_inside_and_past_the_tolerance(factor, fails):
    _, terms = ripple_terms(load_sample())
    assert bool(ripple_misses(load_sample(ripple=factor * sum(terms.values())))) == fails


def test_ripple_with_edges_and_step_swapped_into_millivolts_fails():
    # an edge count read as the step and the step as a count of 35 edges
    assert ripple_misses(load_sample(edges=35, step=1))


def test_ripple_missing_figure_fails():
    found = load_sample()
    del found["wl_droop_mv"]
    with pytest.raises(ValueError, match="wl_droop_mv is missing"):
        ripple_misses(found)


def test_ripple_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        ripple_misses(load_sample(hysteresis="57.1.1"))


# the figures of pump_idle, reg_trip and reg_loop at tt_3v0 in a first run of this bench: 34.9 uA against a
# sum of 32.2 uA
def idle_sample(idd=34.922, cycle=1.0353, burst=55.86, tail=7.735):
    return runs.parse(IDLE_SAMPLE.format(idd=idd, cycle=cycle, burst=burst, tail=tail), "sample")


def trip_sample(idiv=0.4598, icmp=3.6954):
    return runs.parse(TRIP_SAMPLE.format(idiv=idiv, icmp=icmp), "sample")


def loop_sample(join=32.3665, clocks=345.6478):
    return runs.parse(LOOP_SAMPLE.format(join=join, clocks=clocks), "sample")


def test_idle_sample_agrees():
    assert idle_misses(idle_sample(), trip_sample(), loop_sample()) == []


@pytest.mark.parametrize("factor", [0.5, 2])
def test_idle_off_by_two_fails(factor):
    assert idle_misses(idle_sample(idd=34.922 * factor), trip_sample(), loop_sample())


@pytest.mark.parametrize("factor, fails", [(1.29, False), (1.31, True), (0.71, False), (0.69, True)])
def test_idle_just_inside_and_past_the_tolerance(factor, fails):
    hand = sum(idle_terms(idle_sample(), trip_sample(), loop_sample()).values())
    assert bool(idle_misses(idle_sample(idd=factor * hand), trip_sample(), loop_sample())) == fails


def test_idle_with_burst_in_microseconds_fails():
    # the burst read in us as if it were ns leaves the running term a thousandth of itself
    assert idle_misses(idle_sample(burst=0.05586), trip_sample(), loop_sample())


def test_idle_missing_figure_fails():
    found = loop_sample()
    del found["clocks_running_ua"]
    with pytest.raises(ValueError, match="clocks_running_ua is missing"):
        idle_misses(idle_sample(), trip_sample(), found)


def test_idle_garbled_figure_fails():
    with pytest.raises(ValueError, match="not a number"):
        idle_misses(idle_sample(cycle="1.0x"), trip_sample(), loop_sample())


def test_idle_zero_cycle_fails():
    with pytest.raises(ValueError, match="not positive"):
        idle_misses(idle_sample(cycle=0), trip_sample(), loop_sample())


@pytest.mark.parametrize("test", [test_load_ripple_matches_its_budget, test_idle_current_matches_the_sub_cells])
def test_missing_run_fails(monkeypatch, tmp_path, test):
    monkeypatch.setattr(runs, "RUNS", tmp_path / "posboost")
    with pytest.raises(pytest.fail.Exception, match="signoff run signoff/posboost.toml"):
        test()
