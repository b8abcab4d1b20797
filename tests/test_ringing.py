# ==============================================================================
# test_ringing.py  Second peak over first of a pulse response
# ==============================================================================
import numpy as np
import pytest

from ta_measure import DataError, second_peak_ratio


def damped(decay_per_half_period, sign=1.0):
    time = np.linspace(0, 10e-9, 20001)
    frequency = 1e9
    alpha = -np.log(decay_per_half_period) * 2 * frequency
    late = np.clip(time - 1e-9, 0, None)
    value = 0.3 + sign * np.where(time >= 1e-9, np.exp(-alpha * late) * np.sin(2 * np.pi * frequency * late), 0)
    return time, value


@pytest.mark.parametrize("decay", [0.1, 0.25, 0.5])
def test_damped_sine_gives_its_decay(decay):
    time, value = damped(decay)
    assert second_peak_ratio(time, value, 1e-9) == pytest.approx(decay, rel=0.01)


def test_negative_first_lobe():
    time, value = damped(0.2, sign=-1.0)
    assert second_peak_ratio(time, value, 1e-9) == pytest.approx(0.2, rel=0.01)


def test_growing_response_exceeds_one():
    time, value = damped(1.5)
    assert second_peak_ratio(time, value, 1e-9) > 1.4


def test_response_that_never_crosses_back_fails():
    time = np.linspace(0, 10e-9, 1001)
    value = np.where(time >= 1e-9, 1 - np.exp(-(time - 1e-9) / 1e-9), 0)
    with pytest.raises(DataError):
        second_peak_ratio(time, value, 1e-9)


def test_start_outside_the_run_fails():
    time, value = damped(0.2)
    with pytest.raises(DataError):
        second_peak_ratio(time, value, 20e-9)
