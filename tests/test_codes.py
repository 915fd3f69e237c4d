import math

import pytest

from nittank.codes import CodeError, min_step_lsb


def test_even_steps_give_one_lsb():
    assert min_step_lsb([1.0 + 0.12 * code for code in range(16)]) == pytest.approx(1.0)


def test_short_msb_step_shows():
    # an MSB drawn as four units instead of eight: the step from 7 to 8 falls by 3 units
    values = [0.12 * ((code & 7) + (4 if code & 8 else 0)) for code in range(16)]
    assert min_step_lsb(values) == pytest.approx(-3 / (11 / 15))


def test_the_smallest_step_wins_wherever_it_is():
    base = [float(code) for code in range(8)]
    for where in range(6):
        values = base.copy()
        values[where + 1] -= 0.6
        for later in range(where + 2, 8):
            values[later] = base[later]
        assert min_step_lsb(values) == pytest.approx(0.4 / 1.0)


def test_falling_table_has_a_negative_mean_and_positive_figure():
    # the figure is relative to the mean step, so a uniformly falling table reads +1
    assert min_step_lsb([7.0 - code for code in range(8)]) == pytest.approx(1.0)


def test_refuses_bad_tables():
    with pytest.raises(CodeError):
        min_step_lsb([1.0])
    with pytest.raises(CodeError):
        min_step_lsb([1.0, math.nan, 2.0])
    with pytest.raises(CodeError):
        min_step_lsb([1.0, 2.0, 1.0])
