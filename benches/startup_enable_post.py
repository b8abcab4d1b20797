# ==============================================================================
# startup_enable_post.py  Turn-on and bias after a ramp with enable low
# ==============================================================================
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ta_measure import (DataError, crossings, read_wrdata, report, require,  # noqa: E402
                        settle_time, signoff_file, window_mean)

FINAL_S = 2e-9
TOLERANCE = 0.02
DEAD_FRACTION = 0.3
SETTLED_S = 1e-6
SETTLED_FRACTION = 0.01
MAX_STEP_S = 10e-12


def measure():
    time, vectors = read_wrdata(signoff_file("startup_enable.dat"), 2, "time")
    en, supply, isupply, tail, forced = require(vectors, "en", "supply", "isupply", "tail",
                                                "tail_forced")
    if any(vector.dtype.kind == "c" for vector in (en, supply, isupply, tail, forced)):
        raise DataError("startup_enable.dat holds complex vectors, expected a transient")

    # one enable edge
    if en[-1] <= 0:
        raise DataError(f"en ends at {en[-1]:.4g} V, not high")
    rising, falling = crossings(time, en, en[-1] / 2)
    if rising.size != 1 or falling.size:
        raise DataError(f"{rising.size} rising and {falling.size} falling en edges, "
                        f"expected one rising edge")
    edge = rising[0]

    # supply ramp settled before the edge
    at_edge = np.interp(edge, time, supply)
    if at_edge <= 0 or abs(supply[0]) > SETTLED_FRACTION * at_edge:
        raise DataError(f"supply goes from {supply[0]:.4g} V to {at_edge:.4g} V at the en "
                        f"edge, not a ramp from zero")
    before = np.interp(edge - SETTLED_S, time, supply)
    if edge - SETTLED_S < time[0] or abs(before - at_edge) > SETTLED_FRACTION * at_edge:
        raise DataError(f"supply moves from {before:.4g} V to {at_edge:.4g} V in the "
                        f"{SETTLED_S * 1e6:.3g} us before the en edge, not settled")

    # fine steps from the edge on
    first = max(int(np.searchsorted(time, edge)) - 1, 0)
    step = np.diff(time[first:]).max()
    if step > MAX_STEP_S * (1 + 1e-6):
        raise DataError(f"time step of {step * 1e12:.4g} ps after the en edge, "
                        f"at most {MAX_STEP_S * 1e12:.3g} ps allowed")

    # stage 3 tail against the forced operating point
    end = time[-1]
    if end - FINAL_S <= edge:
        raise DataError(f"run ends {(end - edge) * 1e9:.3g} ns after the en edge, within "
                        f"the {FINAL_S * 1e9:.3g} ns final-value window")
    started = forced[-1]
    if started <= 0 or np.ptp(forced) > 1e-9 * started:
        raise DataError("tail_forced is not one positive value")
    final_tail = window_mean(time, tail, end - FINAL_S, end)
    error = abs(final_tail / started - 1)
    figures = {"bias_error_pct": 100 * error}

    # turn-on, once the bias is on
    # A reference that never started settles on its own leakage, so a turn-on
    # is measured only when it ends within 30% of the started value.
    if error > DEAD_FRACTION:
        return figures
    after = time > edge
    settled = edge
    for current in (tail, isupply):
        final = window_mean(time, current, end - FINAL_S, end)
        settled = max(settled, settle_time(time[after], current[after], final,
                                           TOLERANCE * abs(final), edge))
    return {"turn_on_ns": (settled - edge) * 1e9, **figures}


def main():
    report("startup_enable_post", measure)


if __name__ == "__main__":
    main()
