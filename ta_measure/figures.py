# ==============================================================================
# figures.py  Figures of merit from swept curves
# ==============================================================================
import numpy as np

from .spice_data import DataError


# A balanced netlist gives mode conversion of exactly zero. The wrdata files
# hold nine digits, so nothing below -200 dB is resolved anyway.
FLOOR_DB = -200.0


def db(values):
    """20 log10 of the magnitude, floored at FLOOR_DB."""
    return 20 * np.log10(np.maximum(np.abs(values), 10 ** (FLOOR_DB / 20)))


def _check_band(frequency, low, high):
    if not frequency[0] <= low <= high <= frequency[-1]:
        raise DataError(f"band {low:.4g} to {high:.4g} Hz is outside the sweep "
                        f"{frequency[0]:.4g} to {frequency[-1]:.4g} Hz")


def value_at(frequency, curve, at):
    """Curve at one frequency, interpolated in log frequency."""
    _check_band(frequency, at, at)
    return float(np.interp(np.log10(at), np.log10(frequency), curve))


def _band(frequency, curve, low, high):
    _check_band(frequency, low, high)
    inside = (frequency > low) & (frequency < high)
    points = np.concatenate(([low], frequency[inside], [high]))
    values = np.concatenate(([value_at(frequency, curve, low)], curve[inside],
                             [value_at(frequency, curve, high)]))
    return points, values


def band_max(frequency, curve, low, high):
    """Highest value over a band, band edges interpolated."""
    return float(np.max(_band(frequency, curve, low, high)[1]))


def ripple(frequency, curve, low, high):
    """Peak-to-peak value over a band, band edges interpolated."""
    values = _band(frequency, curve, low, high)[1]
    return float(np.max(values) - np.min(values))


def slope(frequency, curve, low, high):
    """Value at the upper band edge minus value at the lower one."""
    return value_at(frequency, curve, high) - value_at(frequency, curve, low)


def mu(s):
    """Edwards-Sinsky mu of (N, 2, 2) S-parameters, per frequency."""
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - np.abs(s11) ** 2) / (np.abs(s22 - np.conj(s11) * delta)
                                     + np.abs(s12 * s21))


def mu_min(frequency, s, low=None, high=None):
    """Lowest mu over a band (default the whole sweep) and its frequency."""
    low = frequency[0] if low is None else low
    high = frequency[-1] if high is None else high
    points, values = _band(frequency, mu(s), low, high)
    worst = int(np.argmin(values))
    return float(values[worst]), float(points[worst])


def upper_3db(frequency, gain_db, reference):
    """First frequency above reference where gain falls 3 dB below its value there."""
    level = value_at(frequency, gain_db, reference) - 3
    above = frequency > reference
    points = np.concatenate(([reference], frequency[above]))
    values = np.concatenate(([level + 3], gain_db[above]))
    below = np.flatnonzero(values <= level)
    if not below.size:
        raise DataError(f"gain never falls 3 dB below its {reference:.4g} Hz value "
                        f"inside the sweep")
    last = below[0]
    logs = np.log10(points[last - 1:last + 1])
    fraction = (values[last - 1] - level) / (values[last - 1] - values[last])
    return float(10 ** (logs[0] + fraction * (logs[1] - logs[0])))


def gbw_ghz(frequency, s21, reference=2e9):
    """Linear |S21| at the reference times the upper -3 dB frequency, in GHz."""
    gain_db = db(s21)
    gain = 10 ** (value_at(frequency, gain_db, reference) / 20)
    return gain * upper_3db(frequency, gain_db, reference) / 1e9
