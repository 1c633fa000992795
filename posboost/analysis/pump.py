"""Cross-coupled doubler: charge per edge, output current, and the ripple counted in whole edges.

Every quantity is in SI units. One doubler's two flying capacitors each deliver once a period, so the two
interleaved doublers give four edges a period.
"""

import math

from .values import count, nonnegative, number, positive

EDGES_PER_PERIOD = 4


def charge_per_edge(c_fly, vdd, vpp, c_parasitic=0.0, q_edge=0.0):
    """Charge that one edge delivers into VPP held constant.

    The flying node rises from VDD to 2 VDD and settles at VPP. Its parasitic capacitance swings between VDD and
    VPP every cycle and returns nothing, and q_edge is what the switches conduct while the edge is in progress.
    A negative result is a net loss.
    """
    c_fly = positive("c_fly", c_fly)
    vdd = positive("vdd", vdd)
    vpp = number("vpp", vpp)
    c_parasitic = nonnegative("c_parasitic", c_parasitic)
    q_edge = nonnegative("q_edge", q_edge)
    return c_fly * (2 * vdd - vpp) - c_parasitic * (vpp - vdd) - q_edge


def step_per_edge(c_fly, c_out, vdd, vpp, c_parasitic=0.0, q_edge=0.0):
    """Rise of an unloaded VPP at one edge: Cf (2 VDD - VPP) / (Cf + Cout) with the losses taken off."""
    c_out = positive("c_out", c_out)
    return charge_per_edge(c_fly, vdd, vpp, c_parasitic, q_edge) / (c_fly + c_out)


def output_current(charge, frequency, edges_per_period=EDGES_PER_PERIOD):
    return number("charge", charge) * positive("frequency", frequency) * count("edges_per_period", edges_per_period)


def vpp_at_load(load, frequency, c_fly, vdd, c_parasitic=0.0, q_edge=0.0, edges_per_period=EDGES_PER_PERIOD):
    """VPP at which the pump's output current equals the load."""
    load = nonnegative("load", load)
    c_fly = positive("c_fly", c_fly)
    vdd = positive("vdd", vdd)
    c_parasitic = nonnegative("c_parasitic", c_parasitic)
    needed = load / (positive("frequency", frequency) * count("edges_per_period", edges_per_period))
    return (c_fly * 2 * vdd + c_parasitic * vdd - nonnegative("q_edge", q_edge) - needed) / (c_fly + c_parasitic)


def edges_after_trip(loop_delay, frequency, edges_per_period=EDGES_PER_PERIOD):
    """Most edges that can start between the tap's crossing and the oscillator's stop.

    Edges come every 1 / (edges_per_period f); a delay of exactly n spacings can hold n of them, and any
    delay beyond that holds one more.
    """
    spacings = nonnegative("loop_delay", loop_delay) * positive("frequency", frequency) * count("edges_per_period",
                                                                                               edges_per_period)
    return math.ceil(spacings - 1e-9)


def ripple(hysteresis, step, edges, droop, dip=0.0):
    """Peak-to-peak VPP in regulation: hysteresis, whole edges past the upper trip, one word-line droop, the dip."""
    return (nonnegative("hysteresis", hysteresis) + count("edges", edges) * nonnegative("step", step)
            + nonnegative("droop", droop) + nonnegative("dip", dip))


def droop(charge, c_out):
    """Fall of VPP when a load takes `charge` from the output capacitor at once."""
    return nonnegative("charge", charge) / positive("c_out", c_out)
