"""Where the trimmed die runs: the lock point on its tuning curve, and the frequency's sensitivities there."""

import math

import numpy as np
from scipy import interpolate


class LockError(ValueError):
    """The tuning curve or the paired runs cannot give the figure."""


def _finite(values, quantity):
    values = np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise LockError(f"{quantity} holds a value that is not a finite number")
    return values


def lock_point(points, target_hz):
    """vtune at which a monotone cubic through the (vtune, frequency) points crosses the target.

    The tuning curve is a hump, not a line, and the tune points lie up to 0.4 V apart; a monotone
    cubic follows the bend between them without overshooting. The bench confirms the point by a run.
    """
    if len(points) < 2:
        raise LockError(f"two tune points are needed, got {len(points)}")
    tunes, frequencies = (np.array(values) for values in zip(*sorted(points)))
    tunes, frequencies = _finite(tunes, "vtune"), _finite(frequencies, "frequency")
    if np.any(np.diff(tunes) <= 0):
        raise LockError("two tune points share one vtune")
    if np.any(np.diff(frequencies) <= 0):
        raise LockError("the frequency does not rise with vtune at every tune point")
    if not frequencies[0] <= target_hz <= frequencies[-1]:
        raise LockError(f"{target_hz / 1e9:g} GHz lies outside {frequencies[0] / 1e9:.5g} to "
                        f"{frequencies[-1] / 1e9:.5g} GHz over vtune {tunes[0]:g} to {tunes[-1]:g} V")
    curve = interpolate.PchipInterpolator(tunes, frequencies)
    # a crossing at a tune point is found in both segments that meet there
    roots = np.unique(np.round([root for root in curve.solve(target_hz, extrapolate=False)
                                if tunes[0] <= root <= tunes[-1]], 12))
    if len(roots) != 1:
        raise LockError(f"the curve crosses {target_hz / 1e9:g} GHz {len(roots)} times")
    return float(roots[0])


def central_slope(value_up, value_down, step):
    """Slope from two runs a step either side of a point: (up - down) / (2 step).

    It gives the local Kvco from runs 50 mV either side of the lock point (Hz/V), and the swing
    path's sensitivity from a bench current of both signs at the tail port (Hz/A).
    """
    value_up, value_down = _finite([value_up, value_down], "a paired run")
    if not (math.isfinite(step) and step > 0):
        raise LockError(f"the step {step!r} is not a finite positive number")
    return float((value_up - value_down) / (2 * step))


def refined(tune, frequency_hz, slope_hz_per_v, target_hz):
    """One Newton step from a confirming run towards the target frequency."""
    if not (math.isfinite(slope_hz_per_v) and slope_hz_per_v > 0):
        raise LockError(f"the local slope {slope_hz_per_v!r} Hz/V cannot place the lock point")
    return tune + (target_hz - frequency_hz) / slope_hz_per_v
