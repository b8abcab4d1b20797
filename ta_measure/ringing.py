# ==============================================================================
# ringing.py  Decay of a pulse response, second peak over first
# ==============================================================================
import numpy as np

from .spice_data import DataError

# A lobe that stays below this share of the largest excursion before the
# main response is a precursor (feedthrough while the pulse is applied), so
# it is not taken as the first lobe.
MAIN_FRACTION = 0.5


def second_peak_ratio(time, value, start):
    """Largest excursion after the main lobe over the main lobe's peak."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    before = time < start
    if not before.any() or before.all():
        raise DataError("the pulse start lies outside the run")
    response = value[~before] - value[before][-1]

    # main lobe, the first to reach half the largest excursion
    size = np.abs(response)
    if size.max() <= 0:
        raise DataError("no response to the pulse")
    begin = int(np.argmax(size >= MAIN_FRACTION * size.max()))
    sign = np.sign(response[begin])
    flips = np.nonzero(np.sign(response[begin:]) == -sign)[0]
    if not len(flips):
        raise DataError("the response never crosses back, so no lobe ends inside the run")
    end = begin + int(flips[0])
    first = size[begin:end].max()

    # rest of the run
    return float(size[end:].max() / first)
