# ==============================================================================
# noise.py  Noise figure from input-referred noise density
# ==============================================================================
import numpy as np

from .figures import value_at
from .spice_data import DataError

BOLTZMANN = 1.380649e-23
T0 = 290.0


def noise_figure_db(inoise, source_ohm):
    """NF in dB from inoise_spectrum (V/sqrt(Hz) at the source) and the source resistance."""
    if source_ohm <= 0:
        raise DataError(f"source resistance must be positive, got {source_ohm}")
    inoise = np.asarray(inoise, dtype=float)
    if np.any(inoise <= 0):
        raise DataError("input-referred noise is zero or negative")
    return 10 * np.log10(inoise ** 2 / (4 * BOLTZMANN * T0 * source_ohm))


def noise_figure_at(frequency, inoise, source_ohm, at):
    """NF in dB at one frequency, interpolated in log frequency."""
    return value_at(frequency, noise_figure_db(inoise, source_ohm), at)
