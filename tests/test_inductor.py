import warnings

import numpy as np
import pytest
import skrf

from nittank import inductor

CASES = __import__("pathlib").Path(__file__).parent / "cases"


def two_port(frequency, z):
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), z=z, z0=50)


def series_inductor(frequency, inductance, q_at, at_hz):
    """One inductor between port 1 and port 2 with a fixed series R that gives q_at at at_hz."""
    resistance = 2 * np.pi * at_hz * inductance / q_at
    zs = resistance + 2j * np.pi * frequency * inductance
    shunt = 1e6  # a large shunt to ground on each port keeps Z defined
    # two shunts and a series element, as a Y matrix
    y = np.zeros((len(frequency), 2, 2), complex)
    y[:, 0, 0] = y[:, 1, 1] = 1 / zs + 1 / shunt
    y[:, 0, 1] = y[:, 1, 0] = -1 / zs
    return np.linalg.inv(y)


def coupled_pair(frequency, inductance, coupling, resistance):
    """Two coupled windings, each from a port to ground (a centre-tapped spiral with the tap grounded)."""
    omega = 2 * np.pi * frequency
    z = np.empty((len(frequency), 2, 2), complex)
    z[:, 0, 0] = z[:, 1, 1] = resistance + 1j * omega * inductance
    # differential drive sends the current the same way round both halves, so the mutual term adds
    z[:, 0, 1] = z[:, 1, 0] = -1j * omega * coupling * inductance
    return z


def test_recovers_1nh_q50(tmp_path):
    frequency = np.linspace(0.1e9, 10e9, 100)
    path = inductor.write_touchstone(tmp_path / "ideal.s2p", frequency, series_inductor(frequency, 1e-9, 50, 2.4e9))
    figures = inductor.extract(inductor.read_network(path), 2.4e9)
    assert figures.l_diff_h == pytest.approx(1e-9, rel=0.01)
    assert figures.q_diff == pytest.approx(50, rel=0.01)


def test_strong_coupling_needs_the_minus_sign():
    # L = 0.6 nH a half and k = 0.7: Zdiff gives 2 L (1 + k) = 2.04 nH; adding Z12 and Z21 would give 0.36 nH
    frequency = np.linspace(0.1e9, 10e9, 100)
    z = coupled_pair(frequency, 0.6e-9, 0.7, 1.0)
    figures = inductor.extract(two_port(frequency, z), 2.4e9)
    assert figures.l_diff_h == pytest.approx(2.04e-9, rel=0.01)
    assert figures.q_diff == pytest.approx(2 * np.pi * 2.4e9 * 2.04e-9 / 2.0, rel=0.01)
    wrong = (z[:, 0, 0] + z[:, 1, 1] + z[:, 0, 1] + z[:, 1, 0]).imag / (2 * np.pi * frequency)
    assert abs(np.interp(2.4e9, frequency, wrong) - figures.l_diff_h) > 1e-9


def test_single_ended_with_port_two_grounded():
    frequency = np.linspace(0.1e9, 10e9, 100)
    figures = inductor.extract(two_port(frequency, coupled_pair(frequency, 0.6e-9, 0.7, 1.0)), 2.4e9)
    # Z11 - Z12 Z21 / Z22 of lossless coupled windings is L (1 - k^2)
    assert figures.l_single_h == pytest.approx(0.6e-9 * (1 - 0.49), rel=0.02)


def test_self_resonance_from_parallel_capacitance():
    frequency = np.linspace(0.1e9, 30e9, 600)
    zs = 2j * np.pi * frequency * 2e-9 + 1.0
    zc = 1 / (2j * np.pi * frequency * 100e-15)
    zdiff = zs * zc / (zs + zc)
    z = np.empty((len(frequency), 2, 2), complex)
    z[:, 0, 0] = z[:, 1, 1] = zdiff / 2 + 1e3
    z[:, 0, 1] = z[:, 1, 0] = 1e3
    figures = inductor.extract(two_port(frequency, z), 2.4e9)
    expected = 1 / (2 * np.pi * np.sqrt(2e-9 * 100e-15))
    assert figures.srf_hz == pytest.approx(expected, rel=0.01)


def test_non_reciprocal_network_is_refused():
    frequency = np.linspace(0.1e9, 10e9, 50)
    z = coupled_pair(frequency, 0.6e-9, 0.7, 1.0)
    z[:, 1, 0] *= 1.5
    with pytest.raises(inductor.ExtractionError, match="reciprocal"):
        inductor.extract(two_port(frequency, z), 2.4e9)


def test_outside_the_data_is_refused(tmp_path):
    frequency = np.linspace(0.1e9, 2e9, 50)
    path = inductor.write_touchstone(tmp_path / "low.s2p", frequency, series_inductor(frequency, 1e-9, 50, 2.4e9))
    with pytest.raises(inductor.ExtractionError, match="outside"):
        inductor.extract(inductor.read_network(path), 2.4e9)


@pytest.mark.parametrize("name", ["garbled.s2p", "truncated.s2p"])
def test_broken_touchstone_is_refused(name):
    with pytest.raises(inductor.ExtractionError):
        inductor.read_network(CASES / name)


def test_missing_touchstone_is_refused(tmp_path):
    with pytest.raises(inductor.ExtractionError, match="no such"):
        inductor.read_network(tmp_path / "absent.s2p")


def test_measured_like_coil_passes_below_resonance():
    # Z21 off Z12 by up to 4.5e-4 below resonance and 2.6e-3 at a few points above 32 GHz
    figures = inductor.extract(inductor.read_network(CASES / "measured_like_spiral.s2p"), 2.4e9)
    assert figures.l_diff_h == pytest.approx(2.0e-9, rel=0.03)
    assert figures.q_diff == pytest.approx(10, rel=0.1)
    assert 15e9 < figures.srf_hz < 25e9


def test_point_at_zero_hz_is_skipped_without_warnings():
    with warnings.catch_warnings():
        warnings.simplefilter("error")
        figures = inductor.extract(inductor.read_network(CASES / "zero_hz_spiral.s2p"), 2.4e9)
    assert figures.l_diff_h == pytest.approx(2.0e-9, rel=0.03)


def test_swapped_port_columns_are_refused():
    with pytest.raises(inductor.ExtractionError, match="reciprocal"):
        inductor.extract(inductor.read_network(CASES / "swapped_ports.s2p"), 2.4e9)


def resonant_coil(frequency):
    """2 nH with 100 fF across it (self-resonant at 11.25 GHz), each port 1 kOhm to ground."""
    zs = 2j * np.pi * frequency * 2e-9 + 1.0
    zc = 1 / (2j * np.pi * frequency * 100e-15)
    z = np.empty((len(frequency), 2, 2), complex)
    z[:, 0, 0] = z[:, 1, 1] = zs * zc / (zs + zc) / 2 + 1e3
    z[:, 0, 1] = z[:, 1, 0] = 1e3
    return z


def test_error_beyond_resonance_passes():
    frequency = np.linspace(0.1e9, 30e9, 600)
    z = resonant_coil(frequency)
    z[frequency > 12e9, 1, 0] *= 1.01
    assert inductor.extract(two_port(frequency, z), 2.4e9).srf_hz == pytest.approx(11.25e9, rel=0.01)


def test_error_is_judged_up_to_the_extraction_frequency():
    # past the self-resonance the figures are nonsense, but the check still spans them
    frequency = np.linspace(0.1e9, 30e9, 600)
    z = resonant_coil(frequency)
    z[(frequency > 12e9) & (frequency < 13e9), 1, 0] *= 1.01
    with pytest.raises(inductor.ExtractionError, match="reciprocal"):
        inductor.extract(two_port(frequency, z), 14e9)
