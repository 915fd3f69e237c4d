import numpy as np
import pytest

from nittank import waves


def sine(frequency=2.4e9, amplitude=0.8, stop=20e-9, step=2e-12, phase=0.3):
    time = np.arange(0, stop, step)
    return time, amplitude * np.sin(2 * np.pi * frequency * time + phase)


def test_frequency_and_swing_known_answer():
    time, signal = sine()
    assert waves.frequency(time, signal, 5e-9, 15e-9) == pytest.approx(2.4e9, rel=1e-4)
    assert waves.swing(time, signal, 5e-9, 15e-9) == pytest.approx(0.8, rel=1e-3)


def test_frequency_ignores_an_offset():
    time, signal = sine(frequency=2.1e9)
    assert waves.frequency(time, signal + 0.9, 5e-9, 15e-9) == pytest.approx(2.1e9, rel=1e-4)


def test_dead_oscillator_has_no_frequency():
    # a 1 mV ring at the tank frequency still crosses zero, but it is no oscillation
    time, signal = sine(amplitude=0.001)
    with pytest.raises(waves.WaveError, match="not running"):
        waves.live_frequency(time, signal, 5e-9, 15e-9)
    f, amplitude = waves.live_frequency(*sine(amplitude=0.5), 5e-9, 15e-9)
    assert f == pytest.approx(2.4e9, rel=1e-4) and amplitude == pytest.approx(0.5, rel=1e-3)


def growing(time, enable_at=10e-9, tau=5e-9, final=0.8, start=1e-3, delay=0.0):
    envelope = np.where(time < enable_at + delay, start, final / (1 + (final / start - 1) * np.exp(-(time - enable_at - delay) / tau)))
    return envelope * np.sin(2 * np.pi * 2.4e9 * time)


def test_settling_time_of_a_logistic_start():
    time = np.arange(0, 300e-9, 2e-12)
    signal = growing(time)
    t90, final = waves.settling_time(time, signal, 10e-9, 50e-9)
    # logistic: 90 % at tau ln(9 (final/start - 1))
    assert t90 == pytest.approx(5e-9 * np.log(9 * (0.8 / 1e-3 - 1)), abs=0.3e-9)
    assert final == pytest.approx(0.8, rel=1e-3)


def test_settling_time_grows_with_a_later_start():
    time = np.arange(0, 300e-9, 2e-12)
    early, _ = waves.settling_time(time, growing(time), 10e-9, 50e-9)
    late, _ = waves.settling_time(time, growing(time, delay=40e-9), 10e-9, 50e-9)
    assert late - early == pytest.approx(40e-9, abs=0.3e-9)


def test_settling_time_takes_the_last_upward_crossing():
    # overshoot above 90 %, a dip below, and a second rise: the figure is the second rise
    time = np.arange(0, 300e-9, 2e-12)
    envelope = np.interp(time, [0, 10e-9, 30e-9, 60e-9, 80e-9, 120e-9, 300e-9], [0.001, 0.001, 0.8, 0.8, 0.5, 0.8, 0.8])
    t90, _ = waves.settling_time(time, envelope * np.sin(2 * np.pi * 2.4e9 * time), 10e-9, 50e-9)
    assert t90 == pytest.approx(80e-9 + 40e-9 * (0.72 - 0.5) / 0.3 - 10e-9, abs=0.5e-9)


def test_dead_start_is_refused():
    # a 1 mV imbalance ringing down: above 90 % of its own final value at once, and no oscillation
    time = np.arange(0, 300e-9, 2e-12)
    signal = 1e-3 * np.exp(-time / 7e-9) * np.sin(2 * np.pi * 2.4e9 * time) + 1e-6 * np.sin(2 * np.pi * 2.4e9 * time)
    with pytest.raises(waves.WaveError, match="did not start"):
        waves.settling_time(time, signal, 0, 50e-9)


def test_unsettled_swing_is_refused():
    time = np.arange(0, 300e-9, 2e-12)
    signal = growing(time, tau=40e-9)
    with pytest.raises(waves.WaveError, match="still moves"):
        waves.settling_time(time, signal, 10e-9, 50e-9)


def test_mean_over_whole_cycles():
    time, reference = sine(stop=10e-9)
    current = 5e-3 + 2e-3 * np.sin(2 * np.pi * 2.4e9 * time)
    assert waves.mean_over_cycles(time, current, reference) == pytest.approx(5e-3, rel=1e-3)
    # a plain mean over a part cycle would be off
    assert abs(np.mean(current[time < 0.3e-9]) - 5e-3) > 0.5e-3


def test_growth_time_constant_of_an_exponential_start():
    time = np.arange(0, 100e-9, 2e-12)
    envelope = np.minimum(1e-3 * np.exp(time / 3e-9), 0.8)
    signal = envelope * np.sin(2 * np.pi * 2.4e9 * time)
    assert waves.growth_time_constant(time, signal, 3e-3, 0.3) == pytest.approx(3e-9, rel=0.03)
    with pytest.raises(waves.WaveError):
        waves.growth_time_constant(time, signal, 0.9, 1.0)


def test_cycle_frequency_known_answer():
    time, signal = sine(frequency=2.2e9)
    middles, values = waves.cycle_frequency(time, signal, cycles=10)
    assert values == pytest.approx(2.2e9, rel=1e-4)
    assert middles[0] == pytest.approx(5 / 2.2e9, abs=1 / 2.2e9)


def test_settled_after_a_decaying_step():
    time = np.linspace(0, 10e-6, 10001)
    values = 0.84 * (1 + 0.1 * np.exp(-time / 1e-6))
    # 10 % decays to 1 % after ln(10) time constants
    assert waves.settled_after(time, values, 0.84, 0.01) == pytest.approx(1e-6 * np.log(10), rel=1e-3)
    # the same with the step upwards and downwards
    assert waves.settled_after(time, 0.84 * (1 - 0.1 * np.exp(-time / 1e-6)), 0.84, 0.01) == pytest.approx(
        1e-6 * np.log(10), rel=1e-3)


def test_settled_after_refuses_an_unsettled_end():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(waves.WaveError, match="still outside"):
        waves.settled_after(time, 1 + time * 1e5, 1.0, 0.01)
    with pytest.raises(waves.WaveError, match="no values"):
        waves.settled_after(time[:0], time[:0], 1.0, 0.01)
