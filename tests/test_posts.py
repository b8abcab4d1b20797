# ==============================================================================
# test_posts.py  Bench post-processing scripts run as subprocesses
# ==============================================================================
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
TONE = 6e9

M = np.array([[1, -1, 0, 0], [0, 0, 1, -1], [1, 1, 0, 0], [0, 0, 1, 1]]) / math.sqrt(2)


# helpers
def write_wrdata(path, scale_name, scale, columns):
    names, table = [scale_name], [scale]
    for name, values in columns.items():
        if np.iscomplexobj(values):
            names += [name, name]
            table += [values.real, values.imag]
        else:
            names.append(name)
            table.append(values)
    lines = [" " + "".join(f"{name:<16}" for name in names)]
    lines += [" " + " ".join(f"{value: .8e}" for value in row) for row in np.array(table).T]
    path.write_text("\n".join(lines) + "\n")


def run_post(script, folder, *arguments, signoff=True):
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    if signoff:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, f"benches/{script}", *arguments], cwd=ROOT,
                          env=environment, capture_output=True, text=True, timeout=300)


def figures(result):
    assert result.returncode == 0, result.stderr
    assert result.stderr == ""
    parsed = {}
    for line in result.stdout.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        assert match, f"unexpected line: {line!r}"
        parsed[match[1]] = float(match[2])
    return parsed


def assert_failed(result, message):
    assert result.returncode != 0
    assert result.stdout == ""
    assert message in result.stderr


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


# synthetic amplifier
POLE = 20e9


def sweep():
    # 100 points a decade, stopping short of 40 GHz as an ngspice dec sweep does
    return 10 ** (7 + np.arange(361) / 100)


def write_mixed_mode(folder, frequency, smm, drop=None):
    s = M.T @ smm @ M
    columns = {f"s_{i}_{j}": s[:, i - 1, j - 1] for i in range(1, 5) for j in range(1, 5)}
    columns.pop(drop, None)
    write_wrdata(folder / "sparam.dat", "frequency", frequency, columns)


def write_amplifier(folder, gain, frequency=None, drop=None):
    frequency = sweep() if frequency is None else frequency
    smm = np.zeros((frequency.size, 4, 4), dtype=complex)
    smm[:, 0, 0] = 0.2 * frequency / 40e9
    smm[:, 0, 1] = 0.01
    smm[:, 1, 0] = gain / (1 + 1j * frequency / POLE)
    smm[:, 1, 1] = 0.1
    smm[:, 1, 2] = 0.002
    smm[:, 3, 0] = 0.001 * frequency / 6e9
    smm[:, 2:, 2:] = [[0.5, 0.3], [0.3, 0.5]]
    write_mixed_mode(folder, frequency, smm, drop)
    return smm


def matched_mu(frequency, low, high, dips):
    # mu of a matched two-port is 1 / |S12 S21|: low below 0.4 GHz, high
    # above, and each dip at the sweep point nearest its frequency
    curve = np.where(frequency < 0.4e9, low, high)
    for at, value in dips:
        curve[np.argmin(abs(np.log(frequency / at)))] = value
    return curve


def write_known_mu(folder, frequency):
    smm = np.zeros((frequency.size, 4, 4), dtype=complex)
    smm[:, 1, 0] = 4 / (1 + 1j * frequency / POLE)
    smm[:, 0, 1] = 1 / (smm[:, 1, 0] * matched_mu(frequency, 1.0003, 2.0,
                                                   [(2e9, 1.4), (25e9, 1.25)]))
    smm[:, 3, 2] = 0.5
    smm[:, 2, 3] = 1 / (0.5 * matched_mu(frequency, 1.0004, 1.8, [(3e9, 1.1), (30e9, 1.3)]))
    write_mixed_mode(folder, frequency, smm)


def pole_db(frequency):
    return -10 * math.log10(1 + (frequency / POLE) ** 2)


def test_sparam_figures(tmp_path):
    gain = 10 ** (12 / 20)
    smm = write_amplifier(tmp_path, gain)
    found = figures(run_post("sparam_post.py", tmp_path))
    assert list(found) == ["s21_2g_db", "s21_6g_db", "ripple_db", "slope_db", "s11_max_db",
                           "s22_max_db", "mu_min", "mu_min_ghz", "mu_cm_min", "mu_min_above_0g5",
                           "mu_cm_min_above_0g5", "scd21_6g_db", "gbw_ghz"]

    s11, s12, s21, s22 = smm[:, 0, 0], smm[:, 0, 1], smm[:, 1, 0], smm[:, 1, 1]
    mu_curve = (1 - abs(s11) ** 2) / (abs(s22 - s11.conj() * (s11 * s22 - s12 * s21))
                                      + abs(s12 * s21))
    corner = POLE * math.sqrt((1 + 0.01) * 10 ** 0.3 - 1)
    above = sweep() > 0.5e9
    at_edge = np.interp(math.log10(0.5e9), np.log10(sweep()), mu_curve)
    expected = {
        "s21_2g_db": 12 + pole_db(2e9),
        "s21_6g_db": 12 + pole_db(6e9),
        "ripple_db": pole_db(1e9) - pole_db(12e9),
        "slope_db": pole_db(12e9) - pole_db(1e9),
        "s11_max_db": 20 * math.log10(0.2 * 12 / 40),
        "s22_max_db": -20.0,
        "mu_min": mu_curve.min(),
        "mu_min_ghz": sweep()[mu_curve.argmin()] / 1e9,
        "mu_cm_min": 0.75 / 0.51,
        "mu_min_above_0g5": min(mu_curve[above].min(), at_edge),
        "mu_cm_min_above_0g5": 0.75 / 0.51,
        "scd21_6g_db": -60.0,
        "gbw_ghz": gain * 10 ** (pole_db(2e9) / 20) * corner / 1e9,
    }
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-4, abs=1e-3), name


def test_sparam_mu_above_half_gigahertz(tmp_path):
    write_known_mu(tmp_path, sweep())
    found = figures(run_post("sparam_post.py", tmp_path))
    assert found["mu_min"] == pytest.approx(1.0003, abs=1e-6)
    assert found["mu_min_ghz"] < 0.4
    assert found["mu_cm_min"] == pytest.approx(1.0004, abs=1e-6)
    assert found["mu_min_above_0g5"] == pytest.approx(1.25, abs=1e-6)
    assert found["mu_cm_min_above_0g5"] == pytest.approx(1.1, abs=1e-6)


@pytest.mark.parametrize("start, stop", [(1e9, 40e9), (10e6, 30e9)])
def test_sparam_mu_band_outside_sweep(tmp_path, start, stop):
    frequency = np.logspace(math.log10(start), math.log10(stop), 201)
    write_known_mu(tmp_path, frequency)
    assert_failed(run_post("sparam_post.py", tmp_path), "does not span")


def test_sparam_just_alive(tmp_path):
    write_amplifier(tmp_path, 10 ** ((0.5 - pole_db(2e9)) / 20))
    found = figures(run_post("sparam_post.py", tmp_path))
    assert found["s21_2g_db"] == pytest.approx(0.5, abs=1e-4)


# dead mismatch sample
def test_sparam_dead_sample(tmp_path):
    write_amplifier(tmp_path, 10 ** ((-0.5 - pole_db(2e9)) / 20))
    assert_failed(run_post("sparam_post.py", tmp_path), "dead amplifier")


def test_sparam_dead_attenuator_from_ngspice(tmp_path):
    run_ngspice(CASES / "attenuator_sp.sp", tmp_path)
    assert_failed(run_post("sparam_post.py", tmp_path), "dead amplifier")


# damaged or missing input
def test_sparam_truncated(tmp_path):
    write_amplifier(tmp_path, 4.0)
    path = tmp_path / "sparam.dat"
    path.write_text(path.read_text()[:-40] + "\n")
    assert_failed(run_post("sparam_post.py", tmp_path), "truncated")


def test_sparam_missing_vector(tmp_path):
    write_amplifier(tmp_path, 4.0, drop="s_3_2")
    assert_failed(run_post("sparam_post.py", tmp_path), "s_3_2")


def test_sparam_short_sweep(tmp_path):
    write_amplifier(tmp_path, 4.0, frequency=np.logspace(7, 10, 61))
    assert_failed(run_post("sparam_post.py", tmp_path), "does not span")


@pytest.mark.parametrize("script", ["sparam_post.py", "noise_post.py", "function_post.py",
                                    "enable_post.py", "cm_pulse_post.py",
                                    "startup_enable_post.py"])
def test_signoff_dir_unset(tmp_path, script):
    write_amplifier(tmp_path, 4.0)
    assert_failed(run_post(script, tmp_path, signoff=False), "SIGNOFF_DIR is not set")


@pytest.mark.parametrize("script", ["sparam_post.py", "noise_post.py", "function_post.py",
                                    "enable_post.py", "cm_pulse_post.py",
                                    "startup_enable_post.py"])
def test_missing_file(tmp_path, script):
    assert_failed(run_post(script, tmp_path), "cannot read")


# noise figure
def test_noise_figure_of_attenuator_from_ngspice(tmp_path):
    deck = CASES / "attenuator_noise.sp"
    loss_db = float(re.search(r"^\.param loss_db=(\S+)$", deck.read_text(), re.M)[1])
    run_ngspice(deck, tmp_path)
    assert figures(run_post("noise_post.py", tmp_path)) == {
        "nf_6g_db": pytest.approx(loss_db, abs=1e-3)}
    assert figures(run_post("noise_post.py", tmp_path, "--source-ohm", "50")) == {
        "nf_6g_db": pytest.approx(loss_db + 10 * math.log10(2), abs=1e-3)}


def test_noise_outside_sweep(tmp_path):
    frequency = np.logspace(8, 9.5, 20)
    write_wrdata(tmp_path / "noise.dat", "frequency", frequency,
                 {"inoise_spectrum": np.full(20, 2e-9), "onoise_spectrum": np.full(20, 1e-9)})
    assert_failed(run_post("noise_post.py", tmp_path), "outside")


# function bench
EDGE = 5.05e-9


def uneven_time(stop, mean_step, seed=11):
    generator = np.random.default_rng(seed)
    steps = mean_step * generator.lognormal(0, 0.5, int(2 * stop / mean_step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.append(time[time < stop], stop)


def write_function(folder, supply_tau, output_tau, stop=40e-9, en_high=1.2, drop=None):
    time = uneven_time(stop, 2e-12)
    settled = np.maximum(time - EDGE, 0)
    phase = 2 * math.pi * TONE * time
    columns = {
        "en": en_high * np.clip((time - 5e-9) / 100e-12, 0, 1),
        "isupply": 1e-3 + 19e-3 * (1 - np.exp(-settled / supply_tau)) + 2e-3 * np.sin(phase),
        "vsource": 0.2 * np.sin(phase),
        "vout": 0.4 * (1 - np.exp(-settled / output_tau)) * np.sin(phase + 1.0),
    }
    columns.pop(drop, None)
    write_wrdata(folder / "function.dat", "time", time, columns)


@pytest.mark.parametrize("supply_tau, output_tau, gain_tolerance", [
    (1e-9, 0.2e-9, 0.01), (0.2e-9, 0.8e-9, 0.05)])
def test_function_turn_on_and_gain(tmp_path, supply_tau, output_tau, gain_tolerance):
    write_function(tmp_path, supply_tau, output_tau)
    supply_settles = supply_tau * math.log(19 / 0.4)
    output_settles = output_tau * -math.log(1 - 10 ** (-0.2 / 20))
    found = figures(run_post("function_post.py", tmp_path))
    assert list(found) == ["turn_on_ns", "gain_db"]
    assert found["turn_on_ns"] == pytest.approx(max(supply_settles, output_settles) * 1e9, abs=0.05)
    assert found["gain_db"] == pytest.approx(20 * math.log10(0.4 / 0.1), abs=gain_tolerance)


def test_function_options(tmp_path):
    write_function(tmp_path, 1e-9, 0.2e-9)
    found = figures(run_post("function_post.py", tmp_path, "--tone-ghz", "6", "--window-ns", "20"))
    assert found["gain_db"] == pytest.approx(12.041, abs=0.01)
    assert_failed(run_post("function_post.py", tmp_path, "--window-ns", "40"), "too short")


def test_function_run_too_short(tmp_path):
    write_function(tmp_path, 1e-9, 0.2e-9, stop=17e-9)
    assert_failed(run_post("function_post.py", tmp_path), "before turn-on")


@pytest.mark.parametrize("en_high, message", [(0.0, "never rises"), (-1.0, "never rises")])
def test_function_en_never_rises(tmp_path, en_high, message):
    write_function(tmp_path, 1e-9, 0.2e-9, en_high=en_high)
    assert_failed(run_post("function_post.py", tmp_path), message)


def test_function_en_always_high(tmp_path):
    time = uneven_time(40e-9, 2e-12)
    write_wrdata(tmp_path / "function.dat", "time", time,
                 {"en": np.full(time.size, 1.2), "isupply": np.full(time.size, 0.02),
                  "vsource": 0.2 * np.sin(2 * math.pi * TONE * time),
                  "vout": 0.4 * np.sin(2 * math.pi * TONE * time)})
    assert_failed(run_post("function_post.py", tmp_path), "never rises")


def test_function_missing_column(tmp_path):
    write_function(tmp_path, 1e-9, 0.2e-9, drop="vsource")
    assert_failed(run_post("function_post.py", tmp_path), "vsource")


# enable bench
def en_wave(time, rises, falls):
    level = np.zeros_like(time)
    for rise in rises:
        level += np.clip((time - rise) / 50e-12, 0, 1)
    for fall in falls:
        level -= np.clip((time - fall) / 50e-12, 0, 1)
    return 1.2 * level


def write_enable(folder, rises=(10e-9, 80e-9, 100e-9), falls=(40e-9, 80.5e-9)):
    # The supply steps 0.1 ns after each en ramp starts, 75 ps after the
    # en crossing.
    time = uneven_time(140e-9, 2e-12)
    isupply = np.select(
        [time < 10.1e-9, time < 40.1e-9, time < 80.1e-9, time < 80.6e-9, time < 100.1e-9],
        [np.full(time.size, 50e-6), np.full(time.size, 20e-3),
         2e-6 + 2e-6 * (time - 40e-9) / 40e-9 + 20e-3 * np.exp(-(time - 40.1e-9) / 1e-9),
         np.full(time.size, 5e-3), np.full(time.size, 10e-6)],
        1e-5 + (20e-3 - 1e-5) * (1 - np.exp(-(time - 100.1e-9) / 0.5e-9)))
    write_wrdata(folder / "enable.dat", "time", time,
                 {"en": en_wave(time, rises, falls), "isupply": isupply})


def test_enable_turn_on_and_off_current(tmp_path):
    write_enable(tmp_path)
    found = figures(run_post("enable_post.py", tmp_path))
    assert list(found) == ["turn_on_ns", "off_current_ua"]
    assert found["turn_on_ns"] == pytest.approx(
        0.075 + 0.5 * math.log((20e-3 - 1e-5) / 0.4e-3), abs=0.01)
    assert found["off_current_ua"] == pytest.approx(2 + 2 * 36.025 / 40, abs=0.01)


@pytest.mark.parametrize("rises, falls, message", [
    ((10e-9,), (), "rising"),
    ((10e-9,), (40e-9,), "not high"),
    ((), (), "not high"),
    ((1e-9, 8e-9, 100e-9), (7e-9, 8.5e-9), "longer than"),
])
def test_enable_edges_not_found(tmp_path, rises, falls, message):
    write_enable(tmp_path, rises, falls)
    assert_failed(run_post("enable_post.py", tmp_path), message)


# cm_pulse_post.py
def test_cm_pulse_ringing(tmp_path):
    time = np.linspace(0, 6e-9, 6001)
    late = np.clip(time - 1e-9, 0, None)
    ringing = np.where(time >= 1e-9, -0.04 * np.exp(-late * 2e9 * np.log(1 / 0.2)) * np.sin(2 * np.pi * 1e9 * late), 0)
    write_wrdata(tmp_path / "cm_pulse.dat", "time", time, {"vcm": ringing})
    assert figures(run_post("cm_pulse_post.py", tmp_path))["cm_ring_ratio"] == pytest.approx(0.2, rel=0.02)


def test_cm_pulse_precursor(tmp_path):
    # a 2.7 mV half sine of 60 ps while the pulse is on, then ringing whose
    # first lobe peaks at -12.7 mV and decays 25 times a half period
    time = np.linspace(0, 6e-9, 6001)
    late = np.clip(time - 1.06e-9, 0, None)
    precursor = np.where((time >= 1e-9) & (time < 1.06e-9),
                         0.0027 * np.sin(np.pi * (time - 1e-9) / 60e-12), 0)
    ringing = np.where(time >= 1.06e-9, -0.04 * np.exp(-late * 2e9 * np.log(25))
                       * np.sin(2 * np.pi * 1e9 * late), 0)
    write_wrdata(tmp_path / "cm_pulse.dat", "time", time, {"vcm": precursor + ringing})
    found = figures(run_post("cm_pulse_post.py", tmp_path))
    assert found["cm_ring_ratio"] == pytest.approx(0.04, rel=0.02)


def test_cm_pulse_no_response(tmp_path):
    time = np.linspace(0, 6e-9, 6001)
    write_wrdata(tmp_path / "cm_pulse.dat", "time", time, {"vcm": np.zeros_like(time)})
    assert_failed(run_post("cm_pulse_post.py", tmp_path), "no response")


# startup_enable_post.py
EN_EDGE = 5e-9
STARTED = 0.27e-3
RAMP_END = 105e-6
STATE_LEFT = {"pb": 1.2, "nb": 0.0, "kick": 0.0, "bias": 0.0, "igcm": 1.19}


def startup_time(edge, stop, fine_step=10e-12, seed=5):
    # steps of at most fine_step from the start
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.0, int(2 * stop / fine_step)) * fine_step
    time = np.concatenate(([0.0], np.cumsum(steps)))
    return np.concatenate((time[time < stop], [stop]))


def write_startup_enable(folder, reference_tau=10e-9, supply_tau=5e-9, error=0.015,
                         edge=EN_EDGE, stop=EN_EDGE + 150e-9, fine_step=10e-12, ramp=100e-6,
                         ramp_end=RAMP_END, ramp_en=None, ramp_supply=None, shift=0.0,
                         drop=None, **replaced):
    # 100 us ramp with en low, in coarse steps
    ramp_time = np.linspace(0, ramp_end, 400)
    ramp_columns = {
        "en": np.zeros(ramp_time.size) if ramp_en is None else ramp_en(ramp_time),
        "supply": 1.2 * np.clip(ramp_time / ramp, 0, 1) if ramp_supply is None
        else ramp_supply(ramp_time),
        **{name: np.full(ramp_time.size, value) * np.clip(ramp_time / ramp, 0, 1)
           for name, value in STATE_LEFT.items()},
    }
    write_wrdata(folder / "startup_enable_ramp.dat", "time", ramp_time, ramp_columns)

    # restart with the en edge
    time = startup_time(edge, stop, fine_step)
    late = np.maximum(time - edge, 0)
    on = time > edge
    final = STARTED * (1 + error)
    columns = {
        "en": 1.2 * np.clip((time - edge) / 100e-12, 0, 1),
        "supply": 1.2 - 0.02 * (1 - np.exp(-late / supply_tau)),
        "isupply": np.where(on, 40e-3 - (40e-3 - 50e-6) * np.exp(-late / supply_tau), 50e-6),
        "tail": np.where(on, final * (1 - np.exp(-late / reference_tau)), 1e-12),
        "tail_forced": np.full(time.size, STARTED),
        **{name: np.full(time.size, value + shift) for name, value in STATE_LEFT.items()},
    }
    columns.update({name: column(time).astype(float) for name, column in replaced.items()})
    columns.pop(drop, None)
    write_wrdata(folder / "startup_enable.dat", "time", time, columns)
    # The en ramp crosses half its swing 50 ps after it starts.
    return edge + 50e-12


@pytest.mark.parametrize("reference_tau, supply_tau", [(10e-9, 5e-9), (5e-9, 12e-9)])
def test_startup_enable_turn_on_and_reference(tmp_path, reference_tau, supply_tau):
    crossing = write_startup_enable(tmp_path, reference_tau, supply_tau)
    reference_settles = reference_tau * math.log(50)
    supply_settles = supply_tau * math.log((40e-3 - 50e-6) / 0.8e-3)
    found = figures(run_post("startup_enable_post.py", tmp_path))
    assert list(found) == ["turn_on_ns", "bias_error_pct"]
    assert found["turn_on_ns"] == pytest.approx(
        (EN_EDGE + max(reference_settles, supply_settles) - crossing) * 1e9, abs=0.02)
    assert found["bias_error_pct"] == pytest.approx(1.5, abs=1e-3)


def test_startup_enable_low_reference(tmp_path):
    write_startup_enable(tmp_path, error=-0.04)
    found = figures(run_post("startup_enable_post.py", tmp_path))
    assert found["bias_error_pct"] == pytest.approx(4.0, abs=1e-3)


def test_startup_enable_creeping_reference(tmp_path):
    # a reference that starts by leakage and is still rising at the end
    stop = EN_EDGE + 150e-9
    write_startup_enable(tmp_path, stop=stop,
                         tail=lambda time: STARTED * np.clip((time - stop + 6e-9) / 6e-9, 0, 1))
    result = run_post("startup_enable_post.py", tmp_path)
    found = figures(result)
    assert list(found) == ["bias_error_pct"]
    assert found["bias_error_pct"] > 2


def test_startup_enable_dead_reference(tmp_path):
    write_startup_enable(tmp_path, error=-0.99)
    found = figures(run_post("startup_enable_post.py", tmp_path))
    assert list(found) == ["bias_error_pct"]
    assert found["bias_error_pct"] == pytest.approx(99.0, abs=1e-3)


@pytest.mark.parametrize("settings, message", [
    ({"ramp": 50e-6, "ramp_end": 50e-6}, "not settled"),
    ({"ramp_supply": lambda time: np.full(time.size, 1.2)}, "not a ramp"),
    ({"ramp_en": lambda time: 1.2 * (time > 50e-6)}, "not held low"),
    ({"shift": 5e-3}, "another state"),
    ({"igcm": lambda time: np.full(time.size, 1.19 + 0.3)}, "igcm starts"),
    ({"fine_step": 80e-12}, "time step"),
    ({"stop": EN_EDGE + 1.5e-9}, "final-value window"),
    ({"drop": "tail_forced"}, "tail_forced"),
    ({"drop": "kick"}, "kick"),
    ({"tail_forced": lambda time: 0 * time}, "not one positive value"),
])
def test_startup_enable_bad_run(tmp_path, settings, message):
    write_startup_enable(tmp_path, **settings)
    assert_failed(run_post("startup_enable_post.py", tmp_path), message)


@pytest.mark.parametrize("name", ["startup_enable.dat", "startup_enable_ramp.dat"])
def test_startup_enable_truncated(tmp_path, name):
    write_startup_enable(tmp_path)
    path = tmp_path / name
    path.write_text(path.read_text()[:-30])
    assert_failed(run_post("startup_enable_post.py", tmp_path), "truncated")


@pytest.mark.parametrize("en, message", [
    (lambda time: 0 * time, "not high"),
    (lambda time: 1.2 * (((time > 1e-9) & (time < 2e-9)) | (time > EN_EDGE)), "2 rising"),
    (lambda time: np.full(time.size, 1.2), "0 rising"),
    (lambda time: 1.2 * ((time < 2e-9) | (time > EN_EDGE)), "1 rising and 1 falling"),
])
def test_startup_enable_edges_not_found(tmp_path, en, message):
    write_startup_enable(tmp_path, en=en)
    assert_failed(run_post("startup_enable_post.py", tmp_path), message)
