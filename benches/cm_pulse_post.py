# ==============================================================================
# cm_pulse_post.py  Common-mode ringing after an input current pulse
# ==============================================================================
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ta_measure import (DataError, read_wrdata, require, second_peak_ratio,  # noqa: E402
                        signoff_file)

PULSE_START_S = 1e-9


def measure():
    time, vectors = read_wrdata(signoff_file("cm_pulse.dat"), 100, "time")
    output, = require(vectors, "vcm")
    ratio = second_peak_ratio(time, output, PULSE_START_S)
    if not math.isfinite(ratio):
        raise DataError("non-finite ringing ratio")
    return {"cm_ring_ratio": ratio}


def main():
    try:
        figures = measure()
    except DataError as error:
        sys.exit(f"cm_pulse_post: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
