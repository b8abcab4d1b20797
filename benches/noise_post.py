# ==============================================================================
# noise_post.py  Noise figure of the differential amplifier
# ==============================================================================
import argparse
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ta_measure import (DataError, noise_figure_at, read_wrdata, report,  # noqa: E402
                        require, signoff_file)


def measure(source_ohm):
    frequency, vectors = read_wrdata(signoff_file("noise.dat"), 2, "frequency")
    inoise, = require(vectors, "inoise_spectrum")
    if inoise.dtype.kind == "c":
        raise DataError("inoise_spectrum is complex, expected a real density")
    nf_6g_db = noise_figure_at(frequency, inoise, source_ohm, 6e9)
    return {"nf_6g_db": nf_6g_db}


def main():
    parser = argparse.ArgumentParser(description="Noise figure at 6 GHz.")
    parser.add_argument("--source-ohm", type=float, default=100.0,
                        help="total differential source resistance (default 100)")
    arguments = parser.parse_args()
    report("noise_post", measure, arguments.source_ohm)


if __name__ == "__main__":
    main()
