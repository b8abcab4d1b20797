# ==============================================================================
# tone.py  Tone amplitude, averages and edges of transients
# ==============================================================================
import numpy as np

from .spice_data import DataError

MIN_POINTS_PER_PERIOD = 8


def _check_window(time, start, stop):
    if not time[0] <= start < stop <= time[-1]:
        raise DataError(f"window {start:.4g} to {stop:.4g} s is outside the run "
                        f"{time[0]:.4g} to {time[-1]:.4g} s")


def _weights(time):
    # Trapezoid widths, so that the dense time steps the simulator takes
    # around edges do not outweigh the coarse ones elsewhere.
    widths = np.diff(time)
    return np.concatenate(([widths[0]], widths[:-1] + widths[1:], [widths[-1]])) / 2


def amplitude(time, signal, frequency, start, stop):
    """Amplitude of A cos + B sin + offset fitted over [start, stop]."""
    _check_window(time, start, stop)
    inside = (time >= start) & (time <= stop)
    needed = MIN_POINTS_PER_PERIOD * max(1.0, (stop - start) * frequency)
    if inside.sum() < needed:
        raise DataError(f"{inside.sum()} points in the window {start:.4g} to "
                        f"{stop:.4g} s, at least {needed:.0f} needed")

    # weighted least squares
    phase = 2 * np.pi * frequency * time[inside]
    basis = np.column_stack((np.cos(phase), np.sin(phase), np.ones_like(phase)))
    root = np.sqrt(_weights(time[inside]))
    solution = np.linalg.lstsq(basis * root[:, None], signal[inside] * root, rcond=None)[0]
    return float(np.hypot(solution[0], solution[1]))


def period_edges(frequency, start, stop):
    """Boundaries of the whole tone periods between start and stop."""
    period = 1 / frequency
    count = int(np.floor((stop - start) / period * (1 + 1e-9)))
    if count < 1:
        raise DataError(f"no whole tone period between {start:.4g} and {stop:.4g} s")
    edges = start + period * np.arange(count + 1)
    edges[-1] = min(edges[-1], stop)
    return edges


def envelope(time, signal, frequency, start, stop=None):
    """Amplitude per whole tone period from start; returns (period centres, amplitudes)."""
    edges = period_edges(frequency, start, time[-1] if stop is None else stop)
    amplitudes = np.array([amplitude(time, signal, frequency, low, high)
                           for low, high in zip(edges[:-1], edges[1:])])
    return (edges[:-1] + edges[1:]) / 2, amplitudes


def window_mean(time, signal, start, stop):
    """Time average over [start, stop] of the linearly interpolated waveform."""
    _check_window(time, start, stop)
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside],
                             [np.interp(stop, time, signal)]))
    return float(np.sum(np.diff(points) * (values[1:] + values[:-1]) / 2) / (stop - start))


def crossings(time, signal, level):
    """Interpolated times of (rising, falling) crossings of a level."""
    below = signal < level
    rising = np.flatnonzero(below[:-1] & ~below[1:])
    falling = np.flatnonzero(~below[:-1] & below[1:])

    def times(indices):
        fraction = (level - signal[indices]) / (signal[indices + 1] - signal[indices])
        return time[indices] + fraction * (time[indices + 1] - time[indices])

    return times(rising), times(falling)


def settle_time(stamps, values, final, tolerance, start):
    """Time after which values stay within final +- tolerance, or start if always."""
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if not outside.size:
        return float(start)
    last = outside[-1]
    if last == len(values) - 1:
        raise DataError(f"still {values[-1] - final:+.4g} off the final value "
                        f"at the end of the run")

    # interpolate to the band edge
    boundary = final + np.copysign(tolerance, values[last] - final)
    fraction = (values[last] - boundary) / (values[last] - values[last + 1])
    return float(stamps[last] + fraction * (stamps[last + 1] - stamps[last]))


def settled_amplitude(time, signal, frequency, start, periods, settled_db):
    """Amplitude over a whole number of tone periods from start, whose two
    halves must agree within settled_db."""
    if int(periods) != periods or periods < 2 or periods % 2:
        raise DataError(f"{periods} periods: the window needs an even number, two or more")
    period = 1 / frequency
    middle = start + periods / 2 * period
    stop = start + periods * period
    first = amplitude(time, signal, frequency, start, middle)
    second = amplitude(time, signal, frequency, middle, stop)
    if not first > 0 or not second > 0:
        raise DataError(f"no tone at {frequency / 1e9:g} GHz in the window from {start:.4g} s")
    drift = 20 * np.log10(second / first)
    if abs(drift) > settled_db:
        raise DataError(f"tone moves {drift:+.3f} dB across the window from {start:.4g} s, "
                        f"more than {settled_db:g} dB, so the output has not settled")
    return amplitude(time, signal, frequency, start, stop)
