"""Input checks shared by the hand-analysis functions."""

import math


def number(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise ValueError(f"{name} = {value!r} is not a finite number")
    return float(value)


def positive(name, value):
    value = number(name, value)
    if value <= 0:
        raise ValueError(f"{name} = {value} must be positive")
    return value


def nonnegative(name, value):
    value = number(name, value)
    if value < 0:
        raise ValueError(f"{name} = {value} must not be negative")
    return value


def count(name, value):
    if not isinstance(value, int) or isinstance(value, bool) or value < 1:
        raise ValueError(f"{name} = {value!r} must be a whole number of at least 1")
    return value
