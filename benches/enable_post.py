# ==============================================================================
# enable_post.py  Enable turn-on time and off-state supply current
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ta_measure import (DataError, crossings, read_wrdata, report, require,  # noqa: E402
                        settle_time, signoff_file, window_mean)

FINAL_S = 2e-9
SUPPLY_TOLERANCE = 0.02
LONG_LOW_S = 10e-9
OFF_FRACTION = 0.2


def measure():
    time, vectors = read_wrdata(signoff_file("enable.dat"), 2, "time")
    en, isupply = require(vectors, "en", "isupply")
    if en.dtype.kind == "c" or isupply.dtype.kind == "c":
        raise DataError("enable.dat holds complex vectors, expected a transient")

    # enable edges
    if en[-1] <= 0:
        raise DataError(f"en ends at {en[-1]:.4g} V, not high")
    rising, falling = crossings(time, en, en[-1] / 2)
    if rising.size < 2 or not falling.size:
        raise DataError(f"{rising.size} rising and {falling.size} falling en edges, "
                        f"expected high, low, glitch, high")
    last_rise = rising[-1]
    glitch_fall = falling[falling < last_rise][-1]
    if not (rising < glitch_fall).any():
        raise DataError("no en glitch before the last rising edge")
    glitch_rise = rising[rising < glitch_fall][-1]

    # last long low interval before the glitch
    lows = []
    for rise in rising[rising <= glitch_rise]:
        earlier = falling[falling < rise]
        lows.append((earlier[-1] if earlier.size else time[0], rise))
    lows = [(start, stop) for start, stop in lows if stop - start > LONG_LOW_S]
    if not lows:
        raise DataError(f"no en low interval longer than {LONG_LOW_S * 1e9:.3g} ns "
                        f"before the glitch")
    start, stop = lows[-1]
    off_current = window_mean(time, isupply, stop - OFF_FRACTION * (stop - start), stop)

    # turn-on after the last edge
    end = time[-1]
    if end - FINAL_S <= last_rise:
        raise DataError(f"run ends {(end - last_rise) * 1e9:.3g} ns after the last en "
                        f"edge, within the {FINAL_S * 1e9:.3g} ns final-value window")
    final = window_mean(time, isupply, end - FINAL_S, end)
    after = time > last_rise
    settled = settle_time(time[after], isupply[after], final,
                          SUPPLY_TOLERANCE * abs(final), last_rise)

    figures = {"turn_on_ns": (settled - last_rise) * 1e9,
               "off_current_ua": off_current * 1e6}
    return figures


def main():
    report("enable_post", measure)


if __name__ == "__main__":
    main()
