"""Equal-delay sizing of a gate chain (Exercise session of 16 June 2009, Ex. 1, part 3).

A stage of shape factor S (the W/L of its nFET) has an input capacitance of c_unit S (1 + alpha) on each
input, where c_unit is C_ox L^2 and alpha the pFET-to-nFET width ratio. It pulls its load down through
`series` nFETs, so its delay is

    t = C_load swing / (2 (current / series) S)

with `current` the saturation current of a square nFET at the stage's supply. The reference writes the same
delay as 2 C f_f / (beta'_n S / series), and the sizing below does not depend on the constant.
"""

import math
from dataclasses import dataclass

from scipy.optimize import brentq

from .values import count, nonnegative, positive


@dataclass(frozen=True)
class Stage:
    name: str
    series: int = 1          # nFETs in series in the pull-down
    alpha: float = 2.0       # pFET width over nFET width
    fanout: int = 1          # inputs of the next stage on this output
    current: float = 1.0     # A per square of the pull-down nFET, at the stage's supply
    swing: float = 1.0       # V
    wire: float = 0.0        # F on the output that does not scale with S
    inputs_per_s: float = None   # input capacitance over c_unit S; 1 + alpha when None
    drain_per_s: float = 0.0     # own output capacitance over S
    series_p: int = 1            # pFETs in series in the pull-up
    current_p: float = None      # A per square of the pull-up pFET; only edge_delays needs it

    def input_factor(self):
        return 1 + self.alpha if self.inputs_per_s is None else self.inputs_per_s


def balanced_alpha(current_n, current_p, series_n=1, series_p=1):
    """pFET-to-nFET width ratio that makes the rising and falling delays equal."""
    current_n = positive("current_n", current_n)
    current_p = positive("current_p", current_p)
    return count("series_p", series_p) * current_n / (count("series_n", series_n) * current_p)


def _check(stages, c_unit, c_load):
    if not stages:
        raise ValueError("the chain has no stage")
    positive("c_unit", c_unit)
    positive("c_load", c_load)
    for stage in stages:
        count(f"{stage.name}.series", stage.series)
        count(f"{stage.name}.fanout", stage.fanout)
        nonnegative(f"{stage.name}.alpha", stage.alpha)
        positive(f"{stage.name}.current", stage.current)
        positive(f"{stage.name}.swing", stage.swing)
        nonnegative(f"{stage.name}.wire", stage.wire)
        positive(f"{stage.name}.input_factor", stage.input_factor())
        nonnegative(f"{stage.name}.drain_per_s", stage.drain_per_s)


def _k(stage):
    return stage.swing * stage.series / (2 * stage.current)


def loads(stages, sizes, c_unit, c_load):
    """Capacitance on each stage's output."""
    found = []
    for index, stage in enumerate(stages):
        if index + 1 < len(stages):
            after = stages[index + 1]
            external = stage.fanout * c_unit * after.input_factor() * sizes[index + 1]
        else:
            external = c_load
        found.append(external + stage.wire + c_unit * stage.drain_per_s * sizes[index])
    return found


def delays(stages, sizes, c_unit, c_load):
    _check(stages, c_unit, c_load)
    if len(sizes) != len(stages):
        raise ValueError(f"{len(sizes)} sizes for {len(stages)} stages")
    for index, size in enumerate(sizes):
        positive(f"size of stage {index + 1}", size)
    return [_k(stage) * load / size for stage, load, size in zip(stages, loads(stages, sizes, c_unit, c_load), sizes)]


def edge_delays(stages, sizes, c_unit, c_load, first_rising):
    """Delay of each stage on the edge that it actually makes, with the pull-up as drawn.

    The output edges alternate along the chain; first_rising says whether the first stage's output rises.
    A rising output is pulled up by series_p pFETs of width alpha S.
    """
    falling = delays(stages, sizes, c_unit, c_load)
    found = []
    for index, (stage, load, size) in enumerate(zip(stages, loads(stages, sizes, c_unit, c_load), sizes)):
        if (index % 2 == 0) != bool(first_rising):
            found.append(falling[index])
            continue
        current_p = positive(f"{stage.name}.current_p", stage.current_p if stage.current_p is not None else float("nan"))
        pull_up = current_p * positive(f"{stage.name}.alpha", stage.alpha) * size / count(f"{stage.name}.series_p", stage.series_p)
        found.append(load * stage.swing / (2 * pull_up))
    return found


def _backwards(stages, delay, c_unit, c_load):
    """Sizes that give every stage the same delay, from the load back to the first stage."""
    sizes = [0.0] * len(stages)
    for index in range(len(stages) - 1, -1, -1):
        stage = stages[index]
        if index + 1 < len(stages):
            after = stages[index + 1]
            external = stage.fanout * c_unit * after.input_factor() * sizes[index + 1]
        else:
            external = c_load
        margin = delay - _k(stage) * c_unit * stage.drain_per_s
        if margin <= 0:
            return None
        sizes[index] = _k(stage) * (external + stage.wire) / margin
    return sizes


def equal_delay(stages, first_size, c_unit, c_load):
    """Sizes S_1..S_N with S_1 given and every stage's delay equal, and that delay.

    A stage's own drain capacitance puts a floor under its delay; a first stage too small to reach the
    others' delay above that floor cannot be balanced and raises.
    """
    _check(stages, c_unit, c_load)
    first_size = positive("first_size", first_size)

    floor = max(_k(stage) * c_unit * stage.drain_per_s for stage in stages)

    def mismatch(log_delay):
        sizes = _backwards(stages, math.exp(log_delay), c_unit, c_load)
        return math.log(sizes[0] / first_size)

    low = math.log(floor * (1 + 1e-9)) if floor > 0 else math.log(1e-18)
    high = math.log(1e3)
    if mismatch(low) < 0:
        raise ValueError(f"a first stage of S = {first_size} is too large for this load to balance the chain")
    if mismatch(high) > 0:
        raise ValueError(f"a first stage of S = {first_size} cannot drive this load in equal steps")
    delay = math.exp(brentq(mismatch, low, high, xtol=1e-12, rtol=1e-12, maxiter=500))
    sizes = _backwards(stages, delay, c_unit, c_load)
    sizes[0] = first_size
    return sizes, delay


def first_size(stage, c_in, c_unit):
    """Shape factor of a first stage whose input capacitance is c_in."""
    return positive("c_in", c_in) / (positive("c_unit", c_unit) * stage.input_factor())
