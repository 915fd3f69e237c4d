"""Oscillator figures from sampled transient waveforms."""

import numpy as np

MIN_SWING_V = 0.3


class WaveError(ValueError):
    """The waveform does not hold what the figure needs."""


def _window(time, *signals, start=None, stop=None):
    keep = np.ones(len(time), bool)
    if start is not None:
        keep &= time >= start
    if stop is not None:
        keep &= time <= stop
    if keep.sum() < 3:
        raise WaveError(f"fewer than three samples between {start} and {stop} s")
    return (time[keep],) + tuple(signal[keep] for signal in signals)


def rising_crossings(time, signal, level=0.0):
    """Times where the signal rises through the level, linearly interpolated."""
    above = signal >= level
    index = np.nonzero(~above[:-1] & above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    return time[index] + (time[index + 1] - time[index]) * (level - v0) / (v1 - v0)


def frequency(time, signal, start=None, stop=None):
    """Mean frequency over the whole cycles in the window, from rising zero crossings."""
    time, signal = _window(time, signal, start=start, stop=stop)
    crossings = rising_crossings(time, signal - np.mean(signal))
    if len(crossings) < 3:
        raise WaveError("fewer than three rising crossings: no oscillation in the window")
    return (len(crossings) - 1) / (crossings[-1] - crossings[0])


def swing(time, signal, start=None, stop=None):
    """Peak swing, half the peak-to-peak value in the window."""
    time, signal = _window(time, signal, start=start, stop=stop)
    return (np.max(signal) - np.min(signal)) / 2


def live_frequency(time, signal, start=None, stop=None, min_swing=MIN_SWING_V):
    """Frequency and swing of one window; a frequency only counts when the same window swings enough."""
    amplitude = swing(time, signal, start, stop)
    if not amplitude >= min_swing:
        raise WaveError(f"swing {amplitude:.3g} V is below {min_swing} V, so the oscillator is not running")
    return frequency(time, signal, start, stop), amplitude


def envelope(time, signal):
    """Peak swing of each cycle between rising zero crossings, at the cycle's middle."""
    crossings = rising_crossings(time, signal)
    if len(crossings) < 2:
        return np.array([]), np.array([])
    edges = np.searchsorted(time, crossings)
    middles, peaks = [], []
    for first, last, t0, t1 in zip(edges[:-1], edges[1:], crossings[:-1], crossings[1:]):
        if last - first < 2:
            continue
        part = signal[first:last]
        middles.append((t0 + t1) / 2)
        peaks.append((part.max() - part.min()) / 2)
    return np.array(middles), np.array(peaks)


def settling_time(time, signal, enable_at, final_window, min_swing=MIN_SWING_V, steady_tolerance=0.05):
    """Time from enable to the last upward crossing of 90 % of the final swing.

    The final swing is the envelope's mean over the last final_window seconds; it must be at
    least min_swing, and its two halves must agree within steady_tolerance, or there is no figure.
    """
    middles, peaks = envelope(time, signal)
    if len(peaks) < 8:
        raise WaveError("fewer than eight cycles: the oscillator never ran")
    end = time[-1]
    last = middles >= end - final_window
    first_half = last & (middles < end - final_window / 2)
    second_half = last & (middles >= end - final_window / 2)
    if first_half.sum() < 2 or second_half.sum() < 2:
        raise WaveError("too few cycles in the final window")
    final = peaks[last].mean()
    if not final >= min_swing:
        raise WaveError(f"final swing {final:.3g} V is below {min_swing} V: the oscillator did not start")
    drift = abs(peaks[second_half].mean() - peaks[first_half].mean()) / final
    if drift > steady_tolerance:
        raise WaveError(f"the swing still moves by {drift:.1%} across the final window")
    below = np.nonzero(peaks < 0.9 * final)[0]
    if len(below) == 0:
        # a run that is above 90 % from its first cycle gives its first cycle
        return middles[0] - enable_at, final
    index = below[-1]
    if index + 1 >= len(peaks):
        raise WaveError("the swing ends below 90 % of its own final value")
    # interpolate between the last cycle below and the next one above
    t0, t1, p0, p1 = middles[index], middles[index + 1], peaks[index], peaks[index + 1]
    crossing = t0 + (t1 - t0) * (0.9 * final - p0) / (p1 - p0)
    return crossing - enable_at, final


def mean_over_cycles(time, signal, reference, start=None, stop=None):
    """Mean of signal over the whole cycles of reference in the window (supply current, say)."""
    time, signal, reference = _window(time, signal, reference, start=start, stop=stop)
    crossings = rising_crossings(time, reference - np.mean(reference))
    if len(crossings) < 3:
        raise WaveError("fewer than three cycles to average over")
    grid = np.linspace(crossings[0], crossings[-1], 20 * len(crossings) + 1)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (grid[-1] - grid[0]))


def growth_time_constant(time, signal, low, high):
    """Exponential growth time constant of the cycle envelope while it rises from low to high volts."""
    middles, peaks = envelope(time, signal)
    inside = (peaks > low) & (peaks < high)
    if inside.sum() < 4:
        raise WaveError(f"fewer than four cycles between {low} and {high} V to fit the growth")
    slope = np.polyfit(middles[inside], np.log(peaks[inside]), 1)[0]
    if not slope > 0:
        raise WaveError("the envelope does not grow")
    return 1 / slope


def cycle_frequency(time, signal, cycles=10):
    """Frequency over each run of the given number of cycles, at the run's middle."""
    crossings = rising_crossings(time, signal - np.mean(signal))
    if len(crossings) <= cycles:
        raise WaveError(f"fewer than {cycles + 1} rising crossings")
    starts, stops = crossings[:-cycles], crossings[cycles:]
    return (starts + stops) / 2, cycles / (stops - starts)


def settled_after(time, values, final, tolerance):
    """Time after which values stay within tolerance (a share) of final: the last time outside it."""
    if len(values) == 0:
        raise WaveError("no values to judge")
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if len(outside) == 0:
        return time[0]
    if outside[-1] == len(values) - 1:
        raise WaveError(f"still outside {tolerance:.2%} of the final value at the end")
    return time[outside[-1] + 1]
