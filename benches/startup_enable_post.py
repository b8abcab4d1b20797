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
MAX_STEP_S = 50e-12
# nodes the restart must share with the ramp's end, and their tolerances
# With en low igcm floats on leakage behind 20 pF and is still moving at the
# ramp's end (0.02 to 0.16 V seen against its operating point), so it gets
# 0.25 V, at most 5 ns of turn-on at the replica feed's 1 mA.
STATE_TOLERANCE_V = {"pb": 1e-3, "nb": 1e-3, "kick": 1e-3, "bias": 1e-3, "igcm": 0.25}
STATE = tuple(STATE_TOLERANCE_V)


def ramp_end():
    time, vectors = read_wrdata(signoff_file("startup_enable_ramp.dat"), 2, "time")
    en, supply, *state = require(vectors, "en", "supply", *STATE)
    if any(vector.dtype.kind == "c" for vector in (en, supply, *state)):
        raise DataError("startup_enable_ramp.dat holds complex vectors, expected a transient")

    # supply ramp from zero, settled at the end, en low throughout
    end = supply[-1]
    if end <= 0 or abs(supply[0]) > SETTLED_FRACTION * end:
        raise DataError(f"supply goes from {supply[0]:.4g} V to {end:.4g} V, "
                        f"not a ramp from zero")
    before = np.interp(time[-1] - SETTLED_S, time, supply)
    if time[-1] - SETTLED_S < time[0] or abs(before - end) > SETTLED_FRACTION * end:
        raise DataError(f"supply moves from {before:.4g} V to {end:.4g} V in the "
                        f"{SETTLED_S * 1e6:.3g} us before the ramp's end, not settled")
    if np.abs(en).max() > SETTLED_FRACTION * end:
        raise DataError(f"en reaches {np.abs(en).max():.4g} V during the ramp, not held low")
    return {name: vector[-1] for name, vector in zip(STATE, state)}


def measure():
    left = ramp_end()
    time, vectors = read_wrdata(signoff_file("startup_enable.dat"), 2, "time")
    en, supply, isupply, tail, forced, *state = require(
        vectors, "en", "supply", "isupply", "tail", "tail_forced", *STATE)
    if any(vector.dtype.kind == "c" for vector in (en, supply, isupply, tail, forced, *state)):
        raise DataError("startup_enable.dat holds complex vectors, expected a transient")

    # restart from the state the ramp left
    for name, vector in zip(STATE, state):
        if abs(vector[0] - left[name]) > STATE_TOLERANCE_V[name]:
            raise DataError(f"{name} starts at {vector[0]:.4g} V, but the ramp left it at "
                            f"{left[name]:.4g} V: another state")

    # one enable edge
    if en[-1] <= 0:
        raise DataError(f"en ends at {en[-1]:.4g} V, not high")
    rising, falling = crossings(time, en, en[-1] / 2)
    if rising.size != 1 or falling.size:
        raise DataError(f"{rising.size} rising and {falling.size} falling en edges, "
                        f"expected one rising edge")
    edge = rising[0]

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
    # A bias still creeping at the end, such as one started by leakage, has
    # its error figure but no turn-on, so signoff reports that row as not
    # measured.
    after = time > edge
    settled = edge
    for current in (tail, isupply):
        final = window_mean(time, current, end - FINAL_S, end)
        try:
            settled = max(settled, settle_time(time[after], current[after], final,
                                               TOLERANCE * abs(final), edge))
        except DataError:
            return figures
    return {"turn_on_ns": (settled - edge) * 1e9, **figures}


def main():
    report("startup_enable_post", measure)


if __name__ == "__main__":
    main()
