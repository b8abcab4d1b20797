# ==============================================================================
# test_compression.py  One dB compression point of power and tone sweeps
# ==============================================================================
import numpy as np
import pytest
from scipy.optimize import brentq

from ta_measure import DataError
from ta_model import compression_point, power_dbm, read_compression, source_emf
from ta_model.runs import TONE, TRANSISTOR_DBM, TRANSISTOR_WINDOW, tone_point, window_stop


def write(path, pin, gain, header="pin_dbm pout_dbm gain_db"):
    rows = "".join(f" {p:.6f} {p + g:.6f} {g:.6f}\n" for p, g in zip(pin, gain))
    path.write_text(header + "\n" + rows)
    return path


# known answers
def test_straight_fall_is_exact():
    # 10 dB flat to -10 dBm, then 0.4 dB a dB, 1 dB down at -7.5 dBm
    pin = np.arange(-20.0, 1.0)
    gain = 10 - 0.4 * np.maximum(pin + 10, 0)
    pin_point, pout_point = compression_point(pin, gain)
    assert pin_point == pytest.approx(-7.5, abs=1e-12)
    assert pout_point == pytest.approx(1.5, abs=1e-12)


def test_tanh_stage_against_its_root():
    # static tanh, x proportional to the input amplitude, 1 dB below the gain at x = 0.1
    def ratio(x):
        return np.tanh(x) / x

    root = brentq(lambda x: ratio(x) - 10 ** (-1 / 20) * ratio(0.1), 0.1, 3)
    reference_dbm = -20.0
    pin = np.arange(-40.0, 0.01, 0.25)
    gain = 6 + 20 * np.log10(ratio(10 ** ((pin - reference_dbm) / 20)))
    pin_point, pout_point = compression_point(pin, gain)
    assert pin_point == pytest.approx(reference_dbm + 20 * np.log10(root), abs=0.01)
    assert pout_point == pytest.approx(pin_point + gain[0] - 1, abs=1e-9)


def test_expansion_before_compression():
    # 0.5 dB of expansion from -15 to -9 dBm, the level still from the lowest power
    pin = np.arange(-20.0, 1.0)
    gain = 8 + 0.5 * np.maximum(1 - np.abs(pin + 12) / 3, 0) - 0.5 * np.maximum(pin + 5, 0)
    pin_point = compression_point(pin, gain)[0]
    assert pin_point == pytest.approx(-3, abs=1e-6)


def test_other_depth():
    pin = np.arange(-20.0, 1.0)
    gain = 10 - 0.4 * np.maximum(pin + 10, 0)
    assert compression_point(pin, gain, 3)[0] == pytest.approx(-2.5, abs=1e-12)


# failures
def test_no_compression_fails():
    pin = np.arange(-20.0, 1.0)
    with pytest.raises(DataError, match="never falls"):
        compression_point(pin, 10 - 0.04 * np.maximum(pin + 10, 0))


def test_large_signal_start_fails():
    pin = np.arange(-20.0, 1.0)
    with pytest.raises(DataError, match="small-signal"):
        compression_point(pin, 10 - 0.4 * (pin + 20))


def test_unordered_power_fails():
    with pytest.raises(DataError, match="increasing"):
        compression_point([-10, -12, -8], [5, 5, 3])


# files
def test_file_reads(tmp_path):
    pin = np.arange(-20.0, 1.0)
    gain = 10 - 0.4 * np.maximum(pin + 10, 0)
    read_pin, pout, read_gain = read_compression(write(tmp_path / "c.dat", pin, gain))
    assert np.allclose(read_pin, pin) and np.allclose(read_gain, gain)
    assert np.allclose(pout, pin + gain)
    assert compression_point(read_pin, read_gain)[0] == pytest.approx(-7.5, abs=1e-6)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("pin_dbm pout_dbm gain_db", "pout_dbm pin_dbm gain_db"), "header"),
    (lambda text: text.replace("pin_dbm pout_dbm gain_db", "pin_dbm pout_dbm"), "header"),
    (lambda text: text[:-1], "truncated"),
    (lambda text: text.rsplit(" ", 1)[0] + "\n", "columns"),
    (lambda text: text.replace("-7.000000", "-7.0OOOOO"), "not a number"),
    (lambda text: text.replace(" 9.200000", " 9.300000"), "gain_db"),
    (lambda text: "pin_dbm pout_dbm gain_db\n" + "".join(text.splitlines(True)[1:4]), "rows"),
    (lambda text: "", "header"),
])
def test_damaged_file_fails(tmp_path, change, message):
    pin = np.arange(-20.0, 1.0)
    gain = 10 - 0.4 * np.maximum(pin + 10, 0)
    path = write(tmp_path / "c.dat", pin, gain)
    path.write_text(change(path.read_text()))
    with pytest.raises(DataError, match=message):
        read_compression(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(DataError, match="cannot read"):
        read_compression(tmp_path / "none.dat")


# ------------------------------------------------------------------------------
# Tone sweeps, from waveforms to the 1 dB point
# ------------------------------------------------------------------------------
def test_source_emf_of_known_power():
    # 0 dBm available to 100 ohm is 0.632 V peak across the match, twice open
    assert float(source_emf(0.0, 100)) == pytest.approx(2 * np.sqrt(2 * 100 * 1e-3), rel=1e-9)
    assert float(source_emf(-6.0206, 100) / source_emf(0.0, 100)) == pytest.approx(0.5, rel=1e-4)


def tanh_amplifier(folder, name, levels, scale, gain=2.0, load=100.0):
    """Waveforms of a matched tanh amplifier driven at each available power."""
    for index, level in enumerate(levels):
        time = np.arange(0, window_stop(TRANSISTOR_WINDOW) + 60e-12, 4e-12)
        across = float(source_emf(level, load)) / 2
        output = gain * scale * np.tanh(across / scale * np.sin(2 * np.pi * TONE * time))
        write_wrdata(folder / f"{name}_{index}.dat", time,
                     {"v(outp)": output / 2, "v(outn)": -output / 2})


def write_wrdata(path, time, columns):
    names = ["time"] + list(columns)
    table = np.column_stack([time] + list(columns.values()))
    lines = [" ".join(names)] + [" ".join(f"{value:.9e}" for value in row) for row in table]
    path.write_text("\n".join(lines) + "\n")


def exact_tanh_point(scale, load=100.0):
    # fundamental of tanh against its small-signal slope, 1 dB down
    phase = np.linspace(0, 2 * np.pi, 4096, endpoint=False)

    def drop(peak):
        fundamental = 2 * np.mean(np.tanh(peak / scale * np.sin(phase)) * np.sin(phase)) * scale
        return 20 * np.log10(fundamental / peak) + 1

    peak = brentq(drop, 0.1 * scale, 3 * scale)
    return float(power_dbm(peak, load))


def test_tone_sweep_finds_tanh_point(tmp_path):
    # a tanh with its 1 dB point near -2.9 dBm, on the transistor levels
    levels = TRANSISTOR_DBM
    tanh_amplifier(tmp_path, "tone", levels, 0.45)
    point, read_levels, gain = tone_point(tmp_path, "tone", levels, TRANSISTOR_WINDOW, "c.dat")
    assert np.allclose(read_levels, levels)
    assert gain[0] == pytest.approx(20 * np.log10(2), abs=0.01)
    assert point == pytest.approx(exact_tanh_point(0.45), abs=0.02)

    # twice the tanh scale moves the point up 6 dB
    tanh_amplifier(tmp_path, "wide", levels + 6.02, 0.9)
    wide = tone_point(tmp_path, "wide", levels + 6.02, TRANSISTOR_WINDOW, "w.dat")[0]
    assert wide - point == pytest.approx(6.02, abs=0.05)


def test_tone_sweep_fails_on_missing_and_garbled_levels(tmp_path):
    levels = np.array([-30.0, -20.0, -6.0, -4.0, -2.0, 0.0])
    tanh_amplifier(tmp_path, "tone", levels, 0.45)
    (tmp_path / "tone_3.dat").unlink()
    with pytest.raises(DataError, match="cannot read"):
        tone_point(tmp_path, "tone", levels, TRANSISTOR_WINDOW, "c.dat")

    tanh_amplifier(tmp_path, "tone", levels, 0.45)
    text = (tmp_path / "tone_2.dat").read_text()
    (tmp_path / "tone_2.dat").write_text(text.replace("v(outn)", "v(out_n)"))
    with pytest.raises(DataError, match="missing"):
        tone_point(tmp_path, "tone", levels, TRANSISTOR_WINDOW, "c.dat")

    # a run cut short of its window
    tanh_amplifier(tmp_path, "tone", levels, 0.45)
    lines = (tmp_path / "tone_4.dat").read_text().splitlines()
    (tmp_path / "tone_4.dat").write_text("\n".join(lines[:len(lines) // 2]) + "\n")
    with pytest.raises(DataError, match="outside"):
        tone_point(tmp_path, "tone", levels, TRANSISTOR_WINDOW, "c.dat")


def test_tone_sweep_fails_without_compression(tmp_path):
    levels = np.array([-30.0, -20.0, -6.0, -4.0, -2.0, 0.0])
    tanh_amplifier(tmp_path, "tone", levels, 3.0)
    with pytest.raises(DataError, match="never falls"):
        tone_point(tmp_path, "tone", levels, TRANSISTOR_WINDOW, "c.dat")
