# ==============================================================================
# function_post.py  Turn-on time and tone gain of the amplifier
# ==============================================================================
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ta_measure import (DataError, amplitude, crossings, db, envelope,  # noqa: E402
                        period_edges, read_wrdata, report, require, settle_time,
                        signoff_file, window_mean)

FINAL_S = 2e-9
SUPPLY_TOLERANCE = 0.02
AMPLITUDE_TOLERANCE_DB = 0.2


def measure(tone_hz, window_s):
    time, vectors = read_wrdata(signoff_file("function.dat"), 2, "time")
    en, isupply, vsource, vout = require(vectors, "en", "isupply", "vsource", "vout")
    if any(vector.dtype.kind == "c" for vector in (en, isupply, vsource, vout)):
        raise DataError("function.dat holds complex vectors, expected a transient")

    # enable edge
    if en[-1] <= 0:
        raise DataError(f"en ends at {en[-1]:.4g} V, never rises")
    rising = crossings(time, en, en[-1] / 2)[0]
    if not rising.size:
        raise DataError("en never rises through half of its final value")
    edge = rising[-1]
    end = time[-1]
    if end - FINAL_S <= edge or end - window_s <= edge:
        raise DataError(f"run ends {(end - edge) * 1e9:.3g} ns after the en edge, "
                        f"too short for the final-value windows")

    # supply settling
    edges = period_edges(tone_hz, edge, end)
    centres = (edges[:-1] + edges[1:]) / 2
    means = np.array([window_mean(time, isupply, low, high)
                      for low, high in zip(edges[:-1], edges[1:])])
    final = window_mean(time, isupply, end - FINAL_S, end)
    supply_settled = settle_time(centres, means, final, SUPPLY_TOLERANCE * abs(final), edge)

    # output settling
    centres, amplitudes = envelope(time, vout, tone_hz, edge)
    reference_db = db(amplitude(time, vout, tone_hz, end - window_s, end))
    output_settled = settle_time(centres, db(amplitudes), reference_db,
                                 AMPLITUDE_TOLERANCE_DB, edge)

    # gain after turn-on
    turned_on = max(supply_settled, output_settled)
    if turned_on + window_s > end:
        raise DataError(f"run ends at {end * 1e9:.4g} ns, before turn-on "
                        f"{turned_on * 1e9:.4g} ns plus the {window_s * 1e9:.4g} ns window")
    source = amplitude(time, vsource, tone_hz, turned_on, turned_on + window_s)
    output = amplitude(time, vout, tone_hz, turned_on, turned_on + window_s)
    if source <= 0 or output <= 0:
        raise DataError("no tone in the source or output voltage")

    # The incident wave into a matched 100 ohm input is half the open-circuit
    # source voltage.
    figures = {"turn_on_ns": (turned_on - edge) * 1e9,
               "gain_db": 20 * math.log10(output / (source / 2))}
    return figures


def main():
    parser = argparse.ArgumentParser(description="Turn-on time and gain at one tone.")
    parser.add_argument("--tone-ghz", type=float, default=6.0, help="tone frequency (default 6)")
    parser.add_argument("--window-ns", type=float, default=10.0,
                        help="amplitude window length (default 10)")
    arguments = parser.parse_args()
    if arguments.tone_ghz <= 0 or arguments.window_ns <= 0:
        sys.exit("function_post: tone frequency and window must be positive")
    report("function_post", measure, arguments.tone_ghz * 1e9, arguments.window_ns * 1e-9)


if __name__ == "__main__":
    main()
