import numpy as np
import pytest

from nittank import quadrature, waves

CLOCK = 2.4e9
TIME = np.arange(0, 12e-9, 0.5e-12)


def outputs(lag_deg=90.0, ratio=2.0, q_scale=1.0):
    omega = 2 * np.pi * CLOCK / ratio
    clock = 0.3 * np.sin(2 * np.pi * CLOCK * TIME)
    in_phase = 0.6 * np.tanh(3 * np.cos(omega * TIME))
    quadrature_phase = q_scale * 0.6 * np.tanh(3 * np.cos(omega * TIME - np.radians(lag_deg)))
    return clock, in_phase, quadrature_phase


def test_exact_quadrature_reads_no_error():
    found = quadrature.figures(TIME, *outputs(), CLOCK, 4e-9, 12e-9)
    assert found["ratio"] == pytest.approx(2, abs=1e-3)
    assert found["phase_error_deg"] == pytest.approx(0, abs=1e-3)
    assert found["amplitude_imbalance_db"] == pytest.approx(0, abs=1e-3)
    assert found["swing_i_pk_v"] == pytest.approx(0.6 * np.tanh(3), rel=1e-3)


@pytest.mark.parametrize("lag", [87.5, 92.0])
def test_phase_error_has_its_sign(lag):
    found = quadrature.figures(TIME, *outputs(lag_deg=lag), CLOCK, 4e-9, 12e-9)
    assert found["phase_error_deg"] == pytest.approx(lag - 90, abs=1e-3)


def test_q_leading_i_reads_a_large_error():
    found = quadrature.figures(TIME, *outputs(lag_deg=-90), CLOCK, 4e-9, 12e-9)
    assert abs(found["phase_error_deg"]) == pytest.approx(180, abs=1e-3)


def test_imbalance_in_db():
    found = quadrature.figures(TIME, *outputs(q_scale=0.9), CLOCK, 4e-9, 12e-9)
    assert found["amplitude_imbalance_db"] == pytest.approx(-20 * np.log10(0.9), abs=1e-3)


@pytest.mark.parametrize("ratio", [1.0, 3.0])
def test_wrong_ratio_gives_no_figures(ratio):
    with pytest.raises(waves.WaveError):
        quadrature.figures(TIME, *outputs(ratio=ratio), CLOCK, 4e-9, 12e-9)


def test_stopped_divider_gives_no_figures():
    clock, in_phase, quadrature_phase = outputs()
    with pytest.raises(waves.WaveError):
        quadrature.figures(TIME, clock, np.full_like(TIME, -1e-3), quadrature_phase, CLOCK, 4e-9, 12e-9)


def test_input_capacitance_known_answer():
    capacitance, conductance = 20e-15, 1e-4
    omega = 2 * np.pi * CLOCK
    voltage = 0.3 * np.sin(omega * TIME)
    current = capacitance * 0.3 * omega * np.cos(omega * TIME) + conductance * voltage
    assert quadrature.input_capacitance(TIME, voltage, current, CLOCK, 4e-9, 12e-9) == pytest.approx(capacitance, rel=1e-3)


def test_window_too_short_or_outside_fails():
    clock, _, _ = outputs()
    with pytest.raises(waves.WaveError):
        quadrature.fundamental(TIME, clock, CLOCK, 4e-9, 4.5e-10 + 4e-9)
    with pytest.raises(waves.WaveError):
        quadrature.fundamental(TIME, clock, CLOCK, 10e-9, 20e-9)


def test_added_phase_noise_of_white_noise():
    # 10 nV per root hertz on a 1 V carrier: 1e-16 / 2
    assert quadrature.added_phase_noise(10e-9, 1.0) == pytest.approx(10 * np.log10(0.5e-16))
