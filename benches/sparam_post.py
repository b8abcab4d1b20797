# ==============================================================================
# sparam_post.py  S-parameter figures of the differential amplifier
# ==============================================================================
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from ta_measure import (DataError, band_max, db, gbw_ghz, mixed_mode, mu_min,  # noqa: E402
                        read_wrdata, report, ripple, signoff_file, single_ended,
                        slope, value_at)

SWEEP = (10e6, 40e9)
BAND = (1e9, 12e9)
MU_BAND = (0.5e9, 40e9)
MIN_ROWS = 20


def measure():
    frequency, vectors = read_wrdata(signoff_file("sparam.dat"), MIN_ROWS, "frequency")

    # A dec sweep stops at its last point below 40 GHz, so the top counts as
    # reached when the next log step would pass it.
    top = max(frequency[-1], frequency[-1] ** 2 / frequency[-2])
    if frequency[0] > SWEEP[0] * (1 + 1e-6) or top < SWEEP[1] * (1 - 1e-6):
        raise DataError(f"sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz does not "
                        f"span {SWEEP[0]:.4g} to {SWEEP[1]:.4g} Hz")
    sdd, _, scd, scc = mixed_mode(single_ended(vectors))

    # A sample whose bias collapsed converts almost no common mode and would
    # pass the Scd21 row, so it yields no figures at all.
    gain_db = db(sdd[:, 1, 0])
    s21_2g_db = value_at(frequency, gain_db, 2e9)
    if s21_2g_db < 0:
        raise DataError(f"Sdd21 at 2 GHz is {s21_2g_db:.2f} dB, below 0 dB: "
                        f"dead amplifier, no figures")

    mu_dd, mu_dd_hz = mu_min(frequency, sdd)

    # mu where the amplifier has gain
    # Below 0.5 GHz the reflective couplings hold mu at its lossless limit,
    # which hides the margin above. The last point of the sweep, checked
    # above to reach 40 GHz, closes the band.
    above = (MU_BAND[0], min(MU_BAND[1], frequency[-1]))
    figures = {
        "s21_2g_db": s21_2g_db,
        "s21_6g_db": value_at(frequency, gain_db, 6e9),
        "ripple_db": ripple(frequency, gain_db, *BAND),
        "slope_db": slope(frequency, gain_db, *BAND),
        "s11_max_db": band_max(frequency, db(sdd[:, 0, 0]), *BAND),
        "s22_max_db": band_max(frequency, db(sdd[:, 1, 1]), *BAND),
        "mu_min": mu_dd,
        "mu_min_ghz": mu_dd_hz / 1e9,
        "mu_cm_min": mu_min(frequency, scc)[0],
        "mu_min_above_0g5": mu_min(frequency, sdd, *above)[0],
        "mu_cm_min_above_0g5": mu_min(frequency, scc, *above)[0],
        "scd21_6g_db": value_at(frequency, db(scd[:, 1, 0]), 6e9),
        "gbw_ghz": gbw_ghz(frequency, sdd[:, 1, 0]),
    }
    return figures


def main():
    report("sparam_post", measure)


if __name__ == "__main__":
    main()
