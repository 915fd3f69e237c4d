"""Production trim of the band and amplitude codes from two tester measurements each."""

import math

BAND_CODES = range(16)
AMPLITUDE_CODES = range(8)
TARGET_FREQUENCY_HZ = 2.4e9
TARGET_SWING_V = 0.78
BAND_PROBES = (4, 11)
AMPLITUDE_PROBES = (1, 6)
# amplitude code of the first band probes, before the die's own amplitude code is known
PROBE_AMPLITUDE = 4

# The tester holds vtune where the tuning curve's frequency span over 0.3 to 1.5 V is split in
# half. With the varactor's two bias groups that is 0.72 to 0.79 V at the corners (2.283, 2.378
# and 2.473 GHz at 0.3, 0.75 and 1.5 V, tt), so a die keeps about the same reach either way.
TUNE_POINT_V = 0.75


class TrimError(ValueError):
    """The measurements cannot give a code."""


def _two_points(points, codes, quantity):
    if len(points) != 2:
        raise TrimError(f"two {quantity} measurements are needed, got {len(points)}")
    (code_a, value_a), (code_b, value_b) = points
    for code in (code_a, code_b):
        if isinstance(code, bool) or not isinstance(code, int) or code not in codes:
            raise TrimError(f"code {code!r} is not one of {codes.start} to {codes.stop - 1}")
    if code_a == code_b:
        raise TrimError(f"both {quantity} measurements are at code {code_a}")
    for value in (value_a, value_b):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise TrimError(f"{quantity} {value!r} is not a finite positive number")
    if code_a > code_b:
        (code_a, value_a), (code_b, value_b) = (code_b, value_b), (code_a, value_a)
    return code_a, value_a, code_b, value_b


def _nearest(codes, fitted, target, quantity):
    """The code whose fitted value lies nearest the target; the continuous solution must fall inside the range."""
    best = min(codes, key=lambda code: abs(fitted(code) - target))
    lowest, highest = codes.start, codes.stop - 1
    if best in (lowest, highest):
        edge_step = abs(fitted(best) - fitted(best + (1 if best == lowest else -1)))
        if abs(fitted(best) - target) > edge_step / 2:
            raise TrimError(f"the {quantity} target lies outside the code range (nearest code {best} misses it by more than half a step)")
    return best


def band_code(points, target_hz=TARGET_FREQUENCY_HZ):
    """points: two (band code, frequency in Hz). 1/f^2 is linear in the code and rises with it."""
    low, f_low, high, f_high = _two_points(points, BAND_CODES, "frequency")
    y_low, y_high = 1 / f_low**2, 1 / f_high**2
    slope = (y_high - y_low) / (high - low)
    if not slope > 0:
        raise TrimError("the frequency does not fall as the band code rises (flat or reversed bank)")

    def fitted(code):
        y = y_low + slope * (code - low)
        return 1 / math.sqrt(y) if y > 0 else math.inf

    return _nearest(BAND_CODES, fitted, target_hz, "frequency")


def amplitude_code(points, target_v=TARGET_SWING_V):
    """points: two (amplitude code, peak swing in V). Swing is linear in the code and rises with it."""
    low, s_low, high, s_high = _two_points(points, AMPLITUDE_CODES, "swing")
    slope = (s_high - s_low) / (high - low)
    if not slope > 0:
        raise TrimError("the swing does not rise with the amplitude code (flat or reversed DAC)")

    def fitted(code):
        return s_low + slope * (code - low)

    return _nearest(AMPLITUDE_CODES, fitted, target_v, "swing")


def trim_codes(measure):
    """The tester flow: band probes, amplitude probes at that band code, and the band probed again at the
    die's amplitude code when it differs from the first probes' one.

    measure takes a list of (band code, amplitude code) and returns, for each, a dict with the
    frequency in Hz and the peak swing in V. The varactor's large-signal capacitance follows the
    swing, so a die that trims to a low amplitude code runs below the frequency its first probes
    gave; the second probes give the band code nearest 2.4 GHz at the codes the die holds.
    """
    def band_at(amplitude):
        found = measure([(code, amplitude) for code in BAND_PROBES])
        return band_code([(code, point["frequency"]) for code, point in zip(BAND_PROBES, found)])

    band = band_at(PROBE_AMPLITUDE)
    found = measure([(band, code) for code in AMPLITUDE_PROBES])
    amplitude = amplitude_code([(code, point["swing"]) for code, point in zip(AMPLITUDE_PROBES, found)])
    if amplitude != PROBE_AMPLITUDE:
        band = band_at(amplitude)
    return band, amplitude
