# ==============================================================================
# compression.py  Input 1 dB compression point of a power sweep
# ==============================================================================
from pathlib import Path

import numpy as np

from ta_measure import DataError, read_wrdata, require

COLUMNS        = ["pin_dbm", "pout_dbm", "gain_db"]
MIN_ROWS       = 5
COMPRESSION_DB = 1.0

# The gain column must be the output less the input power, so a swapped or
# shifted column fails rather than moving the point.
AGREEMENT_DB = 0.01

# The lowest power is taken as small-signal, so its first step must barely
# move the gain.
SMALL_SIGNAL_DB = 0.1


def read_compression(path):
    """Input power, output power and gain of a compression.dat."""
    try:
        header = Path(path).read_text().split("\n", 1)[0].split()
    except OSError as error:
        raise DataError(f"{path}: cannot read ({error.strerror})") from None
    if header != COLUMNS:
        raise DataError(f"{path}: header must be {' '.join(COLUMNS)}, got '{' '.join(header)}'")
    pin, vectors = read_wrdata(path, MIN_ROWS, "pin_dbm")
    pout, gain = require(vectors, "pout_dbm", "gain_db")
    if np.iscomplexobj(pout) or np.iscomplexobj(gain):
        raise DataError(f"{path}: a column appears twice")

    # consistency
    apart = np.abs(pout - pin - gain)
    if apart.max() > AGREEMENT_DB:
        row = int(np.argmax(apart)) + 1
        raise DataError(f"{path}: data row {row} has gain_db {gain[row - 1]:.4g}, "
                        f"but pout_dbm less pin_dbm is {pout[row - 1] - pin[row - 1]:.4g}")
    return pin, pout, gain


def compression_point(pin_dbm, gain_db, compression_db=COMPRESSION_DB):
    """(input dBm, output dBm) where the gain first falls compression_db below its lowest-power value."""
    pin_dbm = np.asarray(pin_dbm, dtype=float)
    gain_db = np.asarray(gain_db, dtype=float)
    if pin_dbm.shape != gain_db.shape or pin_dbm.size < 2:
        raise DataError("power and gain must be equal-length sweeps of two points or more")
    if np.any(np.diff(pin_dbm) <= 0):
        raise DataError("input power is not strictly increasing")
    if abs(gain_db[1] - gain_db[0]) > SMALL_SIGNAL_DB:
        raise DataError(f"gain moves {gain_db[1] - gain_db[0]:+.3g} dB in the first step, "
                        f"so the lowest power is not small-signal")

    # first step below the level
    level = gain_db[0] - compression_db
    below = np.flatnonzero(gain_db <= level)
    if not below.size:
        raise DataError(f"gain never falls {compression_db:g} dB below its small-signal "
                        f"{gain_db[0]:.3f} dB up to {pin_dbm[-1]:.4g} dBm")
    last = below[0]
    fraction = (gain_db[last - 1] - level) / (gain_db[last - 1] - gain_db[last])
    pin_point = pin_dbm[last - 1] + fraction * (pin_dbm[last] - pin_dbm[last - 1])
    return float(pin_point), float(pin_point + level)


def power_dbm(amplitude, resistance):
    """Power of a sine of the given peak amplitude into a resistance."""
    return 10 * np.log10(np.asarray(amplitude, dtype=float) ** 2 / (2 * resistance) / 1e-3)


def source_emf(pin_dbm, resistance):
    """Open-circuit peak voltage of a source that makes pin_dbm available to a match."""
    return np.sqrt(8 * resistance * 1e-3 * 10 ** (np.asarray(pin_dbm, dtype=float) / 10))


def write_compression(path, pin_dbm, pout_dbm):
    """A compression.dat of input power, output power and gain."""
    with open(path, "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for pin, pout in zip(pin_dbm, pout_dbm):
            handle.write(f"{pin:.4f} {pout:.4f} {pout - pin:.4f}\n")
