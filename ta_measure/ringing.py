# ==============================================================================
# ringing.py  Decay of a pulse response, second peak over first
# ==============================================================================
import numpy as np

from .spice_data import DataError


def second_peak_ratio(time, value, start):
    """Largest excursion after the first lobe over the first lobe's peak."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = time < start
    if not before.any() or before.all():
        raise DataError("the pulse start lies outside the run")
    response = value[~before] - value[before][-1]

    # first lobe
    size = np.abs(response)
    if size.max() <= 0:
        raise DataError("no response to the pulse")
    begin = int(np.argmax(size > 0.1 * size.max()))
    sign = np.sign(response[begin])
    flips = np.nonzero(np.sign(response[begin:]) == -sign)[0]
    if not len(flips):
        raise DataError("the response never crosses back, so no lobe ends inside the run")
    end = begin + int(flips[0])
    first = size[begin:end].max()

    # rest of the run
    if end >= len(size):
        raise DataError("the run ends inside the first lobe")
    return float(size[end:].max() / first)
