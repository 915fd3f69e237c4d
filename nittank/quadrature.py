"""I and Q figures of the divider from sampled differential waveforms."""

import numpy as np

from . import waves

RATIO_TOLERANCE = 0.01


def fundamental(time, signal, frequency, start, stop):
    """Complex amplitude at one frequency over the whole periods that fit in the window."""
    periods = int(np.floor((stop - start) * frequency))
    if periods < 2:
        raise waves.WaveError(f"fewer than two periods of {frequency:.4g} Hz between {start} and {stop} s")
    end = start + periods / frequency
    if time[0] > start or time[-1] < end:
        raise waves.WaveError(f"the waveform does not span {start} to {end} s")
    grid = np.linspace(start, end, periods * 200, endpoint=False)
    samples = np.interp(grid, time, signal)
    return 2 * np.mean(samples * np.exp(-2j * np.pi * frequency * grid))


def figures(time, clock, in_phase, quadrature, input_frequency, start, stop):
    """Division ratio, phase error, balance and swings of one run; Q is to trail I by 90 degrees."""
    ratio = input_frequency / waves.frequency(time, in_phase, start, stop)
    if abs(ratio - 2) > RATIO_TOLERANCE:
        raise waves.WaveError(f"the divider runs at 1/{ratio:.3f} of its input, not 1/2")
    half = input_frequency / 2
    first = fundamental(time, in_phase, half, start, stop)
    second = fundamental(time, quadrature, half, start, stop)
    lag = np.degrees(np.angle(first / second))
    return {
        "ratio": ratio,
        "phase_error_deg": lag - 90,
        "amplitude_imbalance_db": 20 * np.log10(abs(first) / abs(second)),
        "swing_i_pk_v": waves.swing(time, in_phase, start, stop),
        "swing_q_pk_v": waves.swing(time, quadrature, start, stop),
        "clock_swing_pk_v": waves.swing(time, clock, start, stop),
        "fundamental_i_v": abs(first),
    }


def input_capacitance(time, voltage, current, frequency, start, stop):
    """Capacitance of a pin from the fundamentals of its voltage and of the current into it."""
    admittance = fundamental(time, current, frequency, start, stop) / fundamental(time, voltage, frequency, start, stop)
    return admittance.imag / (2 * np.pi * frequency)


def added_phase_noise(density, fundamental):
    """Phase noise (dBc/Hz) that white output noise of the given density (V per root hertz) adds to a
    carrier of the given peak: half the noise power lies in phase, L = S / (2 A^2)."""
    return 10 * np.log10(density**2 / (2 * fundamental**2))


def worst(ends):
    """The worst of several runs' figures: largest error and imbalance by magnitude, least swing."""
    return {
        "phase_error_deg": max(abs(end["phase_error_deg"]) for end in ends),
        "amplitude_imbalance_db": max(abs(end["amplitude_imbalance_db"]) for end in ends),
        "swing_i_pk_v": min(end["swing_i_pk_v"] for end in ends),
        "swing_q_pk_v": min(end["swing_q_pk_v"] for end in ends),
    }
