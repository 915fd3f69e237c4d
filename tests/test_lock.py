import math

import numpy as np
import pytest

from nittank import lock


def hump(tune):
    # a tuning curve whose slope peaks near 0.7 V, like the two-group varactor's
    return 2.28e9 + 0.2e9 * (1 + np.tanh((tune - 0.7) / 0.45)) / 2 + 0.02e9 * tune


TUNES = (0.3, 0.5, 0.9, 1.3, 1.5)


def test_lock_point_on_a_hump():
    points = [(tune, float(hump(tune))) for tune in TUNES]
    found = lock.lock_point(points, 2.4e9)
    fine = np.linspace(0.3, 1.5, 120001)
    exact = fine[np.argmin(abs(hump(fine) - 2.4e9))]
    # within 10 mV and 2 MHz of the curve's own crossing
    assert found == pytest.approx(exact, abs=0.01)
    assert hump(found) == pytest.approx(2.4e9, abs=2e6)


def test_lock_point_either_order_and_exact_at_a_point():
    points = [(tune, float(hump(tune))) for tune in TUNES]
    assert lock.lock_point(points[::-1], 2.4e9) == lock.lock_point(points, 2.4e9)
    assert lock.lock_point(points, float(hump(0.9))) == pytest.approx(0.9, abs=1e-9)


def test_lock_point_refuses_a_target_outside_the_curve():
    points = [(tune, float(hump(tune))) for tune in TUNES]
    with pytest.raises(lock.LockError, match="outside"):
        lock.lock_point(points, 2.6e9)
    with pytest.raises(lock.LockError, match="outside"):
        lock.lock_point(points, 2.2e9)


@pytest.mark.parametrize("points", [
    [(0.3, 2.3e9), (0.9, 2.45e9), (1.5, 2.44e9)],
    [(0.3, 2.3e9), (0.9, math.nan), (1.5, 2.5e9)],
    [(0.3, 2.3e9), (0.3, 2.35e9), (1.5, 2.5e9)],
    [(0.9, 2.4e9)],
])
def test_lock_point_refuses_a_broken_curve(points):
    with pytest.raises(lock.LockError):
        lock.lock_point(points, 2.4e9)


def test_central_slope_known_answer_both_signs():
    # 3.79 kHz per uA: 150 uA either way moves the frequency by 568.5 kHz each side
    assert lock.central_slope(2.4e9 + 568.5e3, 2.4e9 - 568.5e3, 150e-6) == pytest.approx(3.79e9, rel=1e-9)
    assert lock.central_slope(2.4e9 - 259.5e3, 2.4e9 + 259.5e3, 150e-6) == pytest.approx(-1.73e9, rel=1e-9)
    # the runs swapped give the opposite sign; a factor of two in the step is not lost
    assert lock.central_slope(2.4e9 - 568.5e3, 2.4e9 + 568.5e3, 150e-6) == pytest.approx(-3.79e9, rel=1e-9)
    assert lock.central_slope(2.4e9 + 568.5e3, 2.4e9 - 568.5e3, 300e-6) == pytest.approx(1.895e9, rel=1e-9)


@pytest.mark.parametrize("step", [0.0, -1e-4, math.nan, math.inf])
def test_central_slope_refuses_a_bad_step(step):
    with pytest.raises(lock.LockError):
        lock.central_slope(2.401e9, 2.399e9, step)


def test_central_slope_refuses_a_missing_run():
    with pytest.raises(lock.LockError):
        lock.central_slope(math.nan, 2.399e9, 0.05)


def test_refined_steps_towards_the_target():
    assert lock.refined(0.8, 2.403e9, 200e6, 2.4e9) == pytest.approx(0.785)
    assert lock.refined(0.8, 2.397e9, 200e6, 2.4e9) == pytest.approx(0.815)
    with pytest.raises(lock.LockError):
        lock.refined(0.8, 2.397e9, -200e6, 2.4e9)
