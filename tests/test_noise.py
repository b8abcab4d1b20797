# ==============================================================================
# test_noise.py  Noise figure from input-referred noise density
# ==============================================================================
import math

import numpy as np
import pytest

from ta_measure import DataError, noise_figure_at, noise_figure_db

KT0 = 1.380649e-23 * 290


def test_source_alone_is_zero_db():
    inoise = math.sqrt(4 * KT0 * 100)
    assert noise_figure_db(np.array([inoise]), 100)[0] == pytest.approx(0, abs=1e-9)


def test_noiseless_amplifier_behind_attenuator():
    # A matched attenuator of L dB ahead of a noiseless stage raises the
    # input-referred noise power by L dB.
    loss_db = 6.0
    inoise = math.sqrt(4 * KT0 * 100 * 10 ** (loss_db / 10))
    assert noise_figure_db(np.array([inoise]), 100)[0] == pytest.approx(loss_db, abs=1e-9)
    assert noise_figure_db(np.array([inoise]), 50)[0] == pytest.approx(loss_db + 3.0103, abs=1e-4)


def test_interpolated_at_6ghz():
    frequency = np.array([4e9, 8e9])
    inoise = np.sqrt(4 * KT0 * 100 * 10 ** (np.array([3.0, 5.0]) / 10))
    expected = 3.0 + 2.0 * math.log10(6 / 4) / math.log10(2)
    assert noise_figure_at(frequency, inoise, 100, 6e9) == pytest.approx(expected)


def test_bad_inputs_fail():
    with pytest.raises(DataError):
        noise_figure_db(np.array([1e-9]), 0)
    with pytest.raises(DataError):
        noise_figure_db(np.array([1e-9, 0.0]), 100)
    with pytest.raises(DataError, match="outside"):
        noise_figure_at(np.array([1e9, 5e9]), np.array([1e-9, 1e-9]), 100, 6e9)
