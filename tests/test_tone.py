# ==============================================================================
# test_tone.py  Tone fit, envelope, averages, edges and short windows
# ==============================================================================
import math

import numpy as np
import pytest

from ta_measure import (DataError, amplitude, crossings, envelope, settle_time,
                        settled_amplitude, window_mean)

TONE = 6e9


def uneven_time(stop, mean_step, seed=7):
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.lognormal(0, 0.6, int(2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return time[time <= stop]


def test_exact_sine_on_uneven_steps():
    time = uneven_time(12e-9, 4e-12)
    signal = 0.3 * np.cos(2 * math.pi * TONE * time + 0.7) + 0.05
    found = amplitude(time, signal, TONE, 1.03e-9, 11.2e-9)
    assert abs(20 * math.log10(found / 0.3)) < 0.01


def test_harmonic_and_offset_rejected():
    time = uneven_time(12e-9, 3e-12)
    signal = (0.2 * np.sin(2 * math.pi * TONE * time) + 0.05 * np.sin(4 * math.pi * TONE * time)
              - 0.4)
    found = amplitude(time, signal, TONE, 1e-9, 11e-9)
    assert abs(20 * math.log10(found / 0.2)) < 0.01


def test_sparse_window_fails():
    time = np.linspace(0, 10e-9, 200)
    with pytest.raises(DataError, match="points"):
        amplitude(time, np.sin(2 * math.pi * TONE * time), TONE, 0, 10e-9)
    with pytest.raises(DataError, match="outside"):
        amplitude(time, time, TONE, 5e-9, 11e-9)


def test_envelope_follows_a_step():
    time = uneven_time(4e-9, 2e-12)
    level = np.where(time < 2e-9, 0.1, 0.4)
    centres, amplitudes = envelope(time, level * np.sin(2 * math.pi * TONE * time), TONE, 0)
    assert len(centres) == 23
    assert centres[0] == pytest.approx(0.5 / TONE)
    assert np.allclose(amplitudes[centres < 1.9e-9], 0.1, rtol=1e-3)
    assert np.allclose(amplitudes[centres > 2.1e-9], 0.4, rtol=1e-3)


def test_window_mean_of_a_ramp():
    time = uneven_time(10e-9, 5e-12)
    assert window_mean(time, 2 * time, 2e-9, 6e-9) == pytest.approx(8e-9, rel=1e-9)


def test_crossings():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    rising, falling = crossings(time, np.array([0.0, 1.0, 0.0, 0.0, 2.0]), 0.5)
    assert rising.tolist() == [0.5, 3.25]
    assert falling.tolist() == [1.5]


def test_settle_time():
    stamps = np.arange(6.0)
    values = np.array([0.0, 0.5, 0.9, 1.05, 0.99, 1.0])
    assert settle_time(stamps, values, 1.0, 0.02, 0.0) == pytest.approx(3.5)
    assert settle_time(stamps, np.ones(6), 1.0, 0.02, -1.0) == -1.0
    with pytest.raises(DataError, match="end of the run"):
        settle_time(stamps, values[::-1], 1.0, 0.02, 0.0)


# ------------------------------------------------------------------------------
# Settled amplitude of a short window
# ------------------------------------------------------------------------------
def test_settled_amplitude_of_a_known_tone():
    time = uneven_time(4e-9, 6e-12)
    signal = 0.25 * np.sin(2 * math.pi * TONE * time + 0.3) + 0.02
    found = settled_amplitude(time, signal, TONE, 1.5e-9, 12, 0.05)
    assert abs(20 * math.log10(found / 0.25)) < 0.01
    doubled = settled_amplitude(time, 2 * signal, TONE, 1.5e-9, 12, 0.05)
    assert doubled / found == pytest.approx(2, rel=1e-6)


def test_settled_amplitude_fails_on_a_moving_tone():
    # 0.2 dB of rise over the window, as an output still charging
    time = uneven_time(4e-9, 6e-12)
    level = 0.25 * 10 ** (0.2 / 20 * (time - 1.5e-9) / 2e-9)
    with pytest.raises(DataError, match="not settled"):
        settled_amplitude(time, level * np.sin(2 * math.pi * TONE * time), TONE, 1.5e-9, 12, 0.05)


def test_settled_amplitude_needs_whole_even_periods_in_the_run():
    time = uneven_time(4e-9, 6e-12)
    signal = np.sin(2 * math.pi * TONE * time)
    for periods in (11, 1, 12.5):
        with pytest.raises(DataError, match="even number"):
            settled_amplitude(time, signal, TONE, 1.5e-9, periods, 0.05)
    with pytest.raises(DataError, match="outside"):
        settled_amplitude(time, signal, TONE, 3e-9, 12, 0.05)
    with pytest.raises(DataError, match="no tone"):
        settled_amplitude(time, 0 * signal, TONE, 1.5e-9, 12, 0.05)
