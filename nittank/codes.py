"""Monotonicity of a code-to-value table."""

import math


class CodeError(ValueError):
    """The table cannot give a step figure."""


def min_step_lsb(values):
    """Smallest step between adjacent codes as a share of the mean step.

    values are in code order. A falling step gives a negative figure; a table
    whose ends are equal has no mean step and is refused.
    """
    values = [float(value) for value in values]
    if len(values) < 2:
        raise CodeError("at least two codes are needed")
    if not all(math.isfinite(value) for value in values):
        raise CodeError("a value that is not finite")
    mean_step = (values[-1] - values[0]) / (len(values) - 1)
    if mean_step == 0:
        raise CodeError("the first and last codes give the same value")
    return min(later - earlier for earlier, later in zip(values, values[1:])) / mean_step
