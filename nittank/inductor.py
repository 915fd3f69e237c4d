"""Differential inductor extraction from a two-port Touchstone file."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf


class ExtractionError(ValueError):
    """The file or the network cannot give a trustworthy L and Q."""


@dataclass
class InductorFigures:
    frequency_hz: float
    l_diff_h: float
    q_diff: float
    srf_hz: float
    l_single_h: float
    q_single: float


def read_network(path):
    path = Path(path)
    if not path.is_file():
        raise ExtractionError(f"{path}: no such Touchstone file")
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise ExtractionError(f"{path}: not a readable Touchstone file ({error})") from error
    if network.nports != 2:
        raise ExtractionError(f"{path}: {network.nports} ports, a two-port is needed")
    frequency = network.f
    if len(frequency) < 3 or not np.all(np.isfinite(network.s)) or np.any(np.diff(frequency) <= 0):
        raise ExtractionError(f"{path}: the frequency list is short, unsorted or the data are not finite")
    return network


def positive_frequencies(network):
    """The network without a point at 0 Hz, where L and Q are not defined."""
    keep = network.f > 0
    if keep.all():
        return network
    if keep.sum() < 3:
        raise ExtractionError("fewer than three points above 0 Hz")
    frequency = skrf.Frequency.from_f(network.f[keep], unit="hz")
    return skrf.Network(frequency=frequency, s=network.s[keep], z0=network.z0[keep])


def check_reciprocal(z, tolerance=1e-3):
    """A passive spiral gives Z12 = Z21; anything else is a wrong port order or a broken file."""
    scale = np.maximum(np.abs(z[:, 0, 1]), np.abs(z[:, 0, 0]) * 1e-6)
    error = np.max(np.abs(z[:, 0, 1] - z[:, 1, 0]) / scale)
    if error > tolerance:
        raise ExtractionError(f"the network is not reciprocal (|Z12 - Z21| / |Z12| up to {error:.3g})")


def differential_impedance(z):
    return z[:, 0, 0] + z[:, 1, 1] - z[:, 0, 1] - z[:, 1, 0]


def single_ended_impedance(z):
    """Port 1 with port 2 grounded."""
    return z[:, 0, 0] - z[:, 0, 1] * z[:, 1, 0] / z[:, 1, 1]


def first_zero_crossing(frequency, values):
    """Frequency where values first go from positive to zero or below, by linear interpolation; nan if never."""
    positive = values > 0
    for index in range(1, len(values)):
        if positive[index - 1] and not positive[index]:
            f0, f1 = frequency[index - 1], frequency[index]
            v0, v1 = values[index - 1], values[index]
            return f0 + (f1 - f0) * v0 / (v0 - v1)
    return math.nan


def interpolate(frequency, values, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise ExtractionError(f"{at / 1e9:g} GHz lies outside the data ({frequency[0] / 1e9:g} to {frequency[-1] / 1e9:g} GHz)")
    return float(np.interp(at, frequency, values))


def extract(network, at_hz):
    network = positive_frequencies(network)
    frequency = network.f
    z = network.z
    omega = 2 * np.pi * frequency
    zdiff = differential_impedance(z)
    zsingle = single_ended_impedance(z)
    l_diff = zdiff.imag / omega
    q_diff = zdiff.imag / zdiff.real
    srf = first_zero_crossing(frequency, l_diff)

    # Reciprocity is judged where the figures come from, up to the self-resonance and never short of
    # the extraction frequency. Measured coils drift from Z12 = Z21 only beyond resonance.
    judged = frequency <= max(srf, at_hz) if math.isfinite(srf) else np.full(len(frequency), True)
    check_reciprocal(z[judged])
    srf_q = first_zero_crossing(frequency, q_diff)
    if math.isnan(srf) != math.isnan(srf_q) or not math.isnan(srf) and abs(srf - srf_q) > 0.02 * srf:
        raise ExtractionError(f"L and Q cross zero apart ({srf / 1e9:.4g} and {srf_q / 1e9:.4g} GHz): the resistance changes sign")
    return InductorFigures(
        frequency_hz=at_hz,
        l_diff_h=interpolate(frequency, l_diff, at_hz),
        q_diff=interpolate(frequency, q_diff, at_hz),
        srf_hz=srf,
        l_single_h=interpolate(frequency, zsingle.imag / omega, at_hz),
        q_single=interpolate(frequency, zsingle.imag / zsingle.real, at_hz),
    )


def write_touchstone(path, frequency, z, comment=""):
    """Write a two-port from its Z matrix (shape n x 2 x 2) as S parameters in 50 Ohm."""
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), z=z, z0=50, comments=comment)
    path = Path(path)
    network.write_touchstone(str(path.with_suffix("")), form="ri")
    return path.with_suffix(".s2p")
