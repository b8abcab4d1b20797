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


def with_precursor(decay, share, sign=1.0):
    # opposite half sine of 100 ps from the pulse start, share times the main
    # lobe's peak, then the damped sine
    time, value = damped(decay, sign)
    ringing = np.interp(time - 0.1e-9, time, value - 0.3)
    early = (time >= 1e-9) & (time < 1.1e-9)
    precursor = share * np.abs(ringing).max() * np.sin(np.pi * (time - 1e-9) / 0.1e-9)
    return time, 0.3 + np.where(time >= 1.1e-9, ringing, 0) - sign * np.where(early, precursor, 0)


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("decay, share", [(0.04, 0.21), (0.2, 0.45), (0.5, 0.1)])
def test_precursor_is_not_the_first_lobe(decay, share, sign):
    time, value = with_precursor(decay, share, sign)
    assert second_peak_ratio(time, value, 1e-9) == pytest.approx(decay, rel=0.01)


def test_precursor_above_half_counts_as_first_lobe():
    time, value = with_precursor(0.1, 0.6)
    assert second_peak_ratio(time, value, 1e-9) == pytest.approx(1 / 0.6, rel=0.01)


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
