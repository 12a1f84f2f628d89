# ------------------------------------------------------------------------------------------------------------
# test_waves.py: cases for model/waves.py
# ------------------------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from model import waves


def ramp(t0, t1, v0, v1, n=101, span=(0.0, 10e-9)):
    """A waveform at v0 until t0, a straight edge to v1 at t1, then flat: its crossings are known exactly."""
    t = np.linspace(*span, n)
    return t, np.interp(t, [span[0], t0, t1, span[1]], [v0, v0, v1, v1])


def test_rising_crossing_at_known_time():
    t, v = ramp(2e-9, 3e-9, 0.0, 1.8)
    # 50% of 1.8 V on a 1 ns edge from 2 ns: 2.5 ns; 10%: 2.1 ns
    assert waves.first_crossing(t, v, 0.9, +1) == pytest.approx(2.5e-9, abs=1e-15)
    assert waves.first_crossing(t, v, 0.18, +1) == pytest.approx(2.1e-9, abs=1e-15)
    assert waves.first_crossing(t, v, 0.9, -1) is None


def test_falling_and_direction():
    t, v = ramp(4e-9, 4.5e-9, 1.8, 0.0)
    assert waves.first_crossing(t, v, 0.9, -1) == pytest.approx(4.25e-9, abs=1e-15)
    assert waves.crossings(t, v, 0.9, +1) == []


def test_first_and_last_in_both_orders():
    t = np.linspace(0, 10e-9, 1001)
    v = np.where((t > 2e-9) & (t < 4e-9), 1.0, 0.0) + np.where((t > 6e-9) & (t < 7e-9), 1.0, 0.0)
    first = waves.first_crossing(t, v, 0.5, +1)
    last = waves.last_crossing(t, v, 0.5, +1)
    assert first < 2.1e-9 and 5.9e-9 < last < 6.1e-9
    # the same pulses in the other order: the picks follow time, not the pulses' sizes
    v2 = np.where((t > 2e-9) & (t < 3e-9), 1.0, 0.0) + np.where((t > 6e-9) & (t < 8e-9), 1.0, 0.0)
    assert waves.first_crossing(t, v2, 0.5, +1) == pytest.approx(first, abs=1e-11)
    assert waves.last_crossing(t, v2, 0.5, +1) == pytest.approx(last, abs=1e-11)
    assert waves.first_crossing(t, v, 0.5, +1, after=3e-9) == pytest.approx(last, abs=1e-11)


def test_settle_time_known():
    t, v = ramp(1e-9, 2e-9, 0.0, 1.0, n=1001)
    # within 5% of 1.0 from 1.95 ns on
    assert waves.settle_time(t, v, 1.0, 0.05, 0.0, 10e-9) == pytest.approx(1.95e-9, abs=1e-13)
    assert waves.settle_time(t, v, 1.0, 0.05, 3e-9, 10e-9) == pytest.approx(3e-9)
    assert waves.settle_time(t, v, 0.0, 0.05, 0.0, 10e-9) is None


def test_mean_over_known_and_a_factor_of_two():
    t = np.linspace(0, 10e-9, 11)
    v = np.full_like(t, 2.0)
    v[5:] = 4.0                       # steps at 5 ns (linear between 4 and 5 ns)
    assert waves.mean_over(t, v, 0.0, 10e-9) == pytest.approx((4 * 2.0 + 1 * 3.0 + 5 * 4.0) / 10)
    assert waves.mean_over(t, 2 * v, 0.0, 10e-9) == pytest.approx(2 * waves.mean_over(t, v, 0.0, 10e-9))


def test_value_at_and_sign():
    t, v = ramp(0.0, 10e-9, -0.2, 0.2)
    assert waves.value_at(t, v, 2.5e-9) == pytest.approx(-0.1)
    assert waves.value_at(t, -v, 2.5e-9) == pytest.approx(0.1)


@pytest.mark.parametrize("time,value", [
    ([], []),                                   # missing
    ([0.0, 1.0, 2.0], [0.0, 1.0]),              # ragged
    ([0.0, 1.0, 1.0], [0.0, 1.0, 0.0]),         # time does not increase
    ([0.0, 1.0, 2.0], [0.0, math.nan, 1.0]),    # garbled value
])
def test_bad_input_fails(time, value):
    with pytest.raises(ValueError):
        waves.crossings(time, value, 0.5)


def test_window_outside_fails():
    t, v = ramp(1e-9, 2e-9, 0.0, 1.0)
    with pytest.raises(ValueError):
        waves.value_at(t, v, 20e-9)
    with pytest.raises(ValueError):
        waves.mean_over(t, v, 5e-9, 20e-9)
