# ==============================================================================
# test_model.py  gm cell fits and compression point checks
# ==============================================================================
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from ta_measure import DataError
from ta_model import Stage, compression_point, fit_stage, model_body, power_dbm, stage_currents
from ta_model.fit import drain_sweep_current, fit_drain_limit, fit_steering, steering_current
from ta_model.runs import GATE_SWEEP, block_deck, drain_shifts, model_deck

ROOT = Path(__file__).resolve().parents[1]
FREQUENCY = np.linspace(1e9, 10e9, 10)
KNOWN = Stage(gm=74e-3, itail=24e-3, cgs=260e-15, cgd=70e-15, cn=73e-15, cdb=143e-15,
              gds=4.2e-3, rg=1.3)


# ------------------------------------------------------------------------------
# Parameter fit
# ------------------------------------------------------------------------------
def test_fit_recovers_known_cell():
    fitted = fit_stage(FREQUENCY, stage_currents(KNOWN, FREQUENCY), KNOWN.itail)
    for name, value in KNOWN.as_dict().items():
        assert getattr(fitted, name) == pytest.approx(value, rel=1e-3), name


def test_fit_tells_own_and_cross_feedback_apart():
    swapped = Stage(**{**KNOWN.as_dict(), "cgd": KNOWN.cn, "cn": KNOWN.cgd})
    fitted = fit_stage(FREQUENCY, stage_currents(swapped, FREQUENCY), KNOWN.itail)
    assert fitted.cgd == pytest.approx(KNOWN.cn, rel=1e-3)
    assert fitted.cn == pytest.approx(KNOWN.cgd, rel=1e-3)


def test_fit_sees_doubled_gate_capacitance():
    doubled = Stage(**{**KNOWN.as_dict(), "cgs": 2 * KNOWN.cgs, "gm": 2 * KNOWN.gm})
    fitted = fit_stage(FREQUENCY, stage_currents(doubled, FREQUENCY), KNOWN.itail)
    assert fitted.cgs == pytest.approx(2 * KNOWN.cgs, rel=1e-3)
    assert fitted.gm == pytest.approx(2 * KNOWN.gm, rel=1e-3)


def test_fit_rejects_garbled_currents():
    currents = stage_currents(KNOWN, FREQUENCY)
    currents["gate"]["dp"] = currents["gate"]["dp"].copy()
    currents["gate"]["dp"][3] = np.nan
    with pytest.raises(DataError):
        fit_stage(FREQUENCY, currents, KNOWN.itail)


def test_fit_rejects_missing_drive_and_short_pin():
    currents = stage_currents(KNOWN, FREQUENCY)
    del currents["drain_n"]
    with pytest.raises(DataError):
        fit_stage(FREQUENCY, currents, KNOWN.itail)
    currents = stage_currents(KNOWN, FREQUENCY)
    currents["drain"]["gn"] = currents["drain"]["gn"][:-1]
    with pytest.raises(DataError):
        fit_stage(FREQUENCY, currents, KNOWN.itail)


def test_fit_rejects_swapped_gate_sign():
    # A drive wired the wrong way round gives a negative gm, never a fit.
    currents = stage_currents(KNOWN, FREQUENCY)
    currents["gate"] = {pin: -value for pin, value in currents["gate"].items()}
    with pytest.raises(DataError):
        fit_stage(FREQUENCY, currents, KNOWN.itail)


def test_fit_rejects_dead_tail():
    with pytest.raises(DataError):
        fit_stage(FREQUENCY, stage_currents(KNOWN, FREQUENCY), 0.0)


# ------------------------------------------------------------------------------
# Compression point
# ------------------------------------------------------------------------------
def tanh_gain_db(amplitude):
    """Fundamental gain of tanh(x) for a sine of the given amplitude."""
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    fundamental = 2 * np.mean(np.tanh(amplitude * np.sin(phase)) * np.sin(phase))
    return 20 * np.log10(fundamental / amplitude)


def test_compression_of_tanh_tone():
    # The fundamental of a sine through tanh, against the exact root.
    exact = brentq(lambda a: tanh_gain_db(a) + 1, 0.1, 2.0)
    amplitudes = np.logspace(-3, 0.5, 60)
    found = compression_point(power_dbm(amplitudes, 1), [tanh_gain_db(a) for a in amplitudes])[0]
    assert found == pytest.approx(float(power_dbm(exact, 1)), abs=0.05)


def test_compression_shifts_with_stage_gain():
    # Doubling the input scale moves the point down by 6.02 dB.
    amplitudes = np.logspace(-3, 0.5, 60)
    single = compression_point(power_dbm(amplitudes, 1), [tanh_gain_db(a) for a in amplitudes])[0]
    double = compression_point(power_dbm(amplitudes, 1), [tanh_gain_db(2 * a) for a in amplitudes])[0]
    assert single - double == pytest.approx(6.02, abs=0.05)


def test_power_of_sine():
    assert float(power_dbm(1.0, 50)) == pytest.approx(10.0, abs=1e-9)


# ------------------------------------------------------------------------------
# Model netlist
# ------------------------------------------------------------------------------
def test_model_body_swaps_only_the_core():
    body = model_body(icm=1.1e-3)
    assert body.startswith(".subckt ta_amp_model ")
    assert " ta_core_model icm=0.0011\n" in body
    assert " ta_core\n" not in body
    assert body.count("ta_line_inductor") == 16


def test_model_body_needs_one_core(tmp_path):
    top = tmp_path / "top.spice"
    top.write_text(".subckt ta_amp a b\nr1 a b 1\n.ends ta_amp\n")
    with pytest.raises(DataError):
        model_body(top)


# ------------------------------------------------------------------------------
# Large signal, DC sweeps
# ------------------------------------------------------------------------------
GATE = np.arange(-0.8, 0.801, 0.04)
DRAIN = np.arange(1.0, 0.099, -0.02)
VDRAIN = 0.887


def test_steering_fit_recovers_known_tanh():
    # with a pair offset of 0.2 mA, which the odd part removes
    current = steering_current(GATE, 74e-3, 15.9e-3) + 0.2e-3
    isteer, slope = fit_steering(GATE, current)
    assert isteer == pytest.approx(15.9e-3, rel=1e-3)
    assert slope == pytest.approx(74e-3, rel=1e-3)


def test_steering_fit_sees_doubled_current():
    wide = 2 * GATE
    isteer = fit_steering(wide, steering_current(wide, 74e-3, 2 * 15.9e-3))[0]
    assert isteer == pytest.approx(2 * 15.9e-3, rel=1e-3)


def test_steering_fit_rejects_swapped_drains_and_garbled_sweeps():
    with pytest.raises(DataError, match="swapped"):
        fit_steering(GATE, -steering_current(GATE, 74e-3, 15.9e-3))
    garbled = steering_current(GATE, 74e-3, 15.9e-3)
    garbled[5] = np.nan
    with pytest.raises(DataError, match="nan"):
        fit_steering(GATE, garbled)
    with pytest.raises(DataError, match="equal"):
        fit_steering(GATE, steering_current(GATE, 74e-3, 15.9e-3)[:-1])
    with pytest.raises(DataError, match="too short"):
        fit_steering(GATE[10:-10], steering_current(GATE[10:-10], 74e-3, 150e-3))


def test_steering_fit_rejects_another_curve():
    # a hard clip is no tanh
    with pytest.raises(DataError, match="no tanh"):
        fit_steering(GATE, np.clip(74e-3 * GATE, -12e-3, 12e-3))


def test_drain_limit_fit_recovers_known_limit():
    current = drain_sweep_current(DRAIN, 24.4e-3, 4.4e-3, 0.118, 0.195, VDRAIN) + 0.05e-3
    vfloor, vknee = fit_drain_limit(DRAIN, current, VDRAIN, 24.4e-3)
    assert vfloor == pytest.approx(0.118, abs=1e-3)
    assert vknee == pytest.approx(0.195, rel=1e-2)


def test_drain_limit_fit_sees_doubled_knee():
    current = drain_sweep_current(DRAIN, 24.4e-3, 4.4e-3, 0.0, 0.39, VDRAIN)
    vknee = fit_drain_limit(DRAIN, current, VDRAIN, 24.4e-3)[1]
    assert vknee == pytest.approx(0.39, rel=1e-2)


def test_drain_limit_fit_rejects_reversed_and_short_sweeps():
    current = drain_sweep_current(DRAIN, 24.4e-3, 4.4e-3, 0.118, 0.195, VDRAIN)
    with pytest.raises(DataError, match="too short or reversed"):
        fit_drain_limit(DRAIN, -current, VDRAIN, 24.4e-3)
    with pytest.raises(DataError, match="bracket"):
        fit_drain_limit(DRAIN[25:], current[25:], VDRAIN, 24.4e-3)
    with pytest.raises(DataError, match="too short"):
        fit_drain_limit(DRAIN[:20], current[:20], VDRAIN, 24.4e-3)
    garbled = current.copy()
    garbled[3] = np.inf
    with pytest.raises(DataError, match="nan or inf"):
        fit_drain_limit(DRAIN, garbled, VDRAIN, 24.4e-3)


def test_drain_limit_fit_rejects_a_limit_at_the_operating_point():
    # a knee so near that the operating point itself loses 14% of the current
    current = drain_sweep_current(DRAIN, 24.4e-3, 4.4e-3, 0.5, 0.3, VDRAIN)
    with pytest.raises(DataError, match="keeps only"):
        fit_drain_limit(DRAIN, current, VDRAIN, 24.4e-3)


def test_model_card_needs_the_large_signal_fit():
    with pytest.raises(DataError, match="large_signal"):
        model_deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, {1: KNOWN}, 1e-3, "t", "")


# ------------------------------------------------------------------------------
# Block deck sweeps and the bench's corners
# ------------------------------------------------------------------------------
OPERATING = {"v(vdd)": 1.177, "v(xdut.d1p)": 0.887, "v(xdut.d1n)": 0.887, "v(xdut.d2p)": 0.923,
             "v(xdut.d2n)": 0.923, "v(xdut.d3p)": 0.957, "v(xdut.d3n)": 0.957}


def test_drain_shift_takes_the_highest_drain_to_the_floor():
    low, high = drain_shifts(OPERATING)
    assert low == pytest.approx(-0.87) and high == pytest.approx(0.09)
    # stage 3 reaches 0.087 V, stage 1 0.017 V, every one past the fit's span above
    assert 0.957 + low <= 0.1 and 0.887 + low == pytest.approx(0.017)
    swapped = dict(OPERATING, **{"v(xdut.d1p)": 0.957, "v(xdut.d3p)": 0.887})
    assert drain_shifts(swapped) == pytest.approx((low, high))


def test_block_deck_sweeps_every_stage_at_once():
    deck = block_deck({"SIGNOFF_HEADER": "h", "SIGNOFF_NETLIST": "n"}, OPERATING, large_signal=True)
    sweeps = [line for line in deck.splitlines() if line.startswith("dc ")]
    assert sweeps == ["dc vsteer -0.64 0.64 0.04", "dc vshift -0.87 0.09 0.03"]
    assert deck.count("igcm steer 0") == 6 and deck.count(" shift 0.") == 3
    # the n drains stay at their operating point
    assert "vbias_d1n bias_d1n 0 0.887" in deck
    assert -GATE_SWEEP[0] == GATE_SWEEP[1] and 0.0 in np.round(np.arange(*GATE_SWEEP[:2], GATE_SWEEP[2]), 9)


def test_model_bench_tone_corners_are_the_rows():
    sys.path.insert(0, str(ROOT / "benches"))
    from model import COMPRESSION_CORNERS
    config = tomllib.loads((ROOT / "signoff" / "taper_amp.toml").read_text())
    row = [spec for spec in config["spec"] if spec["figure"] == "model.ip1db_error_db"]
    assert len(row) == 1 and tuple(row[0]["corners"]) == COMPRESSION_CORNERS
