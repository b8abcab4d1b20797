# ==============================================================================
# test_figures.py  Band figures, mu and bandwidth on known curves
# ==============================================================================
import math

import numpy as np
import pytest

from ta_measure import (DataError, band_max, db, gbw_ghz, mu, mu_min, ripple, slope,
                        upper_3db, value_at)

SWEEP = np.logspace(7, np.log10(40e9), 400)


def two_port(s11, s12, s21, s22):
    return np.array([[[s11, s12], [s21, s22]]], dtype=complex)


# RC low-pass
def test_rc_corner():
    resistance, capacitance = 1e3, 1e-12
    corner = 1 / (2 * math.pi * resistance * capacitance)
    frequency = np.logspace(6, 10, 81)
    response = 1 / (1 + 2j * math.pi * frequency * resistance * capacitance)
    found = upper_3db(frequency, db(response), 10e6)
    assert found == pytest.approx(corner, rel=0.02)


def test_never_falls_fails():
    frequency = np.logspace(6, 10, 81)
    with pytest.raises(DataError, match="never falls"):
        upper_3db(frequency, np.full(81, 10.0) - frequency / 1e10, 10e6)


def test_first_crossing_above_reference():
    frequency = np.array([1e8, 1e9, 2e9, 4e9, 8e9, 16e9])
    gain = np.array([-10.0, 10.0, 10.0, 6.0, 10.0, 0.0])
    assert upper_3db(frequency, gain, 1e9) == pytest.approx(2e9 * 2 ** 0.75)


def test_gbw_single_pole():
    gain, pole = 4.0, 10e9
    response = gain / (1 + 1j * SWEEP / pole)
    at_2g = gain / math.sqrt(1 + 0.04)
    corner = pole * math.sqrt((1 + 0.04) * 10 ** 0.3 - 1)
    assert gbw_ghz(SWEEP, response) == pytest.approx(at_2g * corner / 1e9, rel=1e-3)


# band figures
def test_band_figures_on_a_ramp():
    frequency = np.array([0.5e9, 0.8e9, 2e9, 5e9, 10e9, 20e9])
    curve = 3 * np.log10(frequency / 1e9)
    assert value_at(frequency, curve, 4e9) == pytest.approx(3 * math.log10(4))
    assert slope(frequency, curve, 1e9, 12e9) == pytest.approx(3 * math.log10(12))
    assert ripple(frequency, curve, 1e9, 12e9) == pytest.approx(3 * math.log10(12))
    assert band_max(frequency, curve, 1e9, 12e9) == pytest.approx(3 * math.log10(12))
    assert band_max(frequency, -curve, 1e9, 12e9) == pytest.approx(0, abs=1e-12)


def test_ripple_uses_inner_points():
    frequency = np.array([1e8, 1e9, 3e9, 6e9, 12e9, 2e10])
    curve = np.array([0.0, 1.0, 2.5, 0.2, 1.0, 9.0])
    assert ripple(frequency, curve, 1e9, 12e9) == pytest.approx(2.3)
    assert slope(frequency, curve, 1e9, 12e9) == pytest.approx(0.0)


def test_outside_sweep_fails():
    frequency = np.logspace(9, 10, 11)
    curve = np.zeros(11)
    with pytest.raises(DataError, match="outside"):
        value_at(frequency, curve, 12e9)
    with pytest.raises(DataError, match="outside"):
        ripple(frequency, curve, 0.5e9, 5e9)


def test_db():
    assert db(np.array([10.0, -0.1j]))[0] == pytest.approx(20)
    assert db(np.array([10.0, -0.1j]))[1] == pytest.approx(-20)


# stability factor
def test_mu_hand_value():
    # Delta = 0.5j * 0.2 - 0.2 = -0.2 + 0.1j; conj(S11) Delta = 0.05 + 0.1j;
    # |0.2 - 0.05 - 0.1j| = 0.180278; mu = 0.75 / (0.180278 + 0.2).
    value = mu(two_port(0.5j, 0.1, 2.0, 0.2))[0]
    assert value == pytest.approx(1.972244, rel=1e-6)


def test_mu_matched():
    assert mu(two_port(0.0, 0.1, 5.0, 0.0))[0] == pytest.approx(2.0)


def test_mu_min_and_where():
    frequency = np.array([1e9, 2e9, 3e9, 4e9])
    s = np.concatenate([two_port(0.0, 0.1, 5.0, 0.0), two_port(0.5j, 0.1, 2.0, 0.2),
                        two_port(0.0, 0.1, 8.0, 0.0), two_port(0.0, 0.1, 2.0, 0.0)])
    assert mu_min(frequency, s) == pytest.approx((1.25, 3e9))


@pytest.mark.parametrize("gains, worst", [((4.5, 5.0), 10e9), ((5.0, 4.5), 2e9)])
def test_mu_min_above_half_gigahertz(gains, worst):
    # mu = 1 / (0.1 S21): 1.05 below 0.5 GHz, 2.0 at the worst point above
    frequency = np.array([0.1e9, 0.2e9, 0.6e9, 2e9, 10e9, 40e9])
    s = np.concatenate([two_port(0.0, 0.1, gain, 0.0) for gain in (9.5, 9.5, 4.0, *gains, 2.0)])
    assert mu_min(frequency, s) == pytest.approx((1 / 0.95, 0.1e9))
    assert mu_min(frequency, s, 0.5e9, 40e9) == pytest.approx((2.0, worst))


@pytest.mark.parametrize("start, stop", [(1e9, 40e9), (10e6, 30e9)])
def test_mu_min_band_outside_sweep_fails(start, stop):
    frequency = np.logspace(np.log10(start), np.log10(stop), 50)
    s = np.repeat(two_port(0.0, 0.1, 4.0, 0.0), frequency.size, axis=0)
    with pytest.raises(DataError, match="outside"):
        mu_min(frequency, s, 0.5e9, 40e9)
