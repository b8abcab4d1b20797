# ==============================================================================
# cm_pulse_post.py  Common-mode ringing after an input current pulse
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ta_measure import read_wrdata, report, require, second_peak_ratio, signoff_file  # noqa: E402

PULSE_START_S = 1e-9


def measure():
    time, vectors = read_wrdata(signoff_file("cm_pulse.dat"), 100, "time")
    output, = require(vectors, "vcm")
    ratio = second_peak_ratio(time, output, PULSE_START_S)
    return {"cm_ring_ratio": ratio}


def main():
    report("cm_pulse_post", measure)


if __name__ == "__main__":
    main()
