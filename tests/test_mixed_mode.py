# ==============================================================================
# test_mixed_mode.py  Mixed-mode conversion against exact networks
# ==============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ta_measure import DataError, mixed_mode, read_wrdata, single_ended

CASES = Path(__file__).parent / "cases"
Z0 = 50.0


def run_ngspice(deck, folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                            text=True, timeout=300)
    assert result.returncode == 0, result.stdout + result.stderr


def deck_parameters(deck):
    text = Path(deck).read_text()
    return {name: float(value) for name, value in
            re.findall(r"(\w+)=([0-9.]+)\b", " ".join(re.findall(r"^\.param (.*)$", text, re.M)))}


def pi_section(shunt_in, series, shunt_out):
    """S11, S21, S22 of a shunt-series-shunt pi in Z0, from its ABCD matrix."""
    y1, y2 = 1 / shunt_in, 1 / shunt_out
    a, b = 1 + series * y2, series
    c, d = y1 + y2 + y1 * y2 * series, 1 + series * y1
    total = a + b / Z0 + c * Z0 + d
    return (a + b / Z0 - c * Z0 - d) / total, 2 / total, (-a + b / Z0 - c * Z0 + d) / total


def parallel(*resistors):
    return 1 / sum(1 / r for r in resistors)


def random_s(seed, count=5):
    generator = np.random.default_rng(seed)
    return generator.normal(size=(count, 4, 4)) + 1j * generator.normal(size=(count, 4, 4))


def permuted(s, order):
    return s[:, order][:, :, order]


# ideal attenuator
def test_attenuator_against_closed_form(tmp_path):
    deck = CASES / "attenuator_sp.sp"
    run_ngspice(deck, tmp_path)
    frequency, vectors = read_wrdata(tmp_path / "sparam.dat", 30, "frequency")
    sdd, sdc, scd, scc = mixed_mode(single_ended(vectors))
    ohms = deck_parameters(deck)
    assert set(ohms) == {"rg", "ra", "rb", "rc"}

    # Line-to-line resistors halve in the odd-mode half circuit and vanish
    # from the even-mode one.
    odd = pi_section(parallel(ohms["rg"], ohms["ra"] / 2), ohms["rb"],
                     parallel(ohms["rg"], ohms["rc"] / 2))
    even = pi_section(ohms["rg"], ohms["rb"], ohms["rg"])
    assert np.allclose(sdd[:, 1, 0], odd[1], rtol=1e-6, atol=0)
    assert np.allclose(sdd[:, 0, 1], odd[1], rtol=1e-6, atol=0)
    assert np.allclose(sdd[:, 0, 0], odd[0], rtol=1e-6, atol=0)
    assert np.allclose(sdd[:, 1, 1], odd[2], rtol=1e-6, atol=0)
    assert np.allclose(scc[:, 1, 0], even[1], rtol=1e-6, atol=0)
    assert np.allclose(scc[:, 0, 0], even[0], rtol=1e-6, atol=0)
    assert np.max(np.abs(sdc)) < 1e-8 and np.max(np.abs(scd)) < 1e-8
    assert abs(odd[1] - even[1]) > 0.05 and abs(odd[0]) > 0.05


def test_textbook_terms():
    s = random_s(1)
    sdd, sdc, scd, scc = mixed_mode(s)

    def term(i, j):
        return s[:, i - 1, j - 1]

    assert np.allclose(sdd[:, 1, 0], (term(3, 1) - term(3, 2) - term(4, 1) + term(4, 2)) / 2)
    assert np.allclose(sdd[:, 0, 0], (term(1, 1) - term(1, 2) - term(2, 1) + term(2, 2)) / 2)
    assert np.allclose(scd[:, 1, 0], (term(3, 1) - term(3, 2) + term(4, 1) - term(4, 2)) / 2)
    assert np.allclose(sdc[:, 1, 0], (term(3, 1) + term(3, 2) - term(4, 1) - term(4, 2)) / 2)
    assert np.allclose(scc[:, 1, 0], (term(3, 1) + term(3, 2) + term(4, 1) + term(4, 2)) / 2)


def test_stacking_order():
    vectors = {f"s_{i}_{j}": np.array([10.0 * i + j, 100.0 * i + j])
               for i in range(1, 5) for j in range(1, 5)}
    s = single_ended(vectors)
    assert s.shape == (2, 4, 4)
    assert s[0, 2, 0] == 31 and s[0, 0, 2] == 13 and s[1, 3, 1] == 402


# swapped ports
@pytest.mark.parametrize("order", [[1, 0, 2, 3], [0, 1, 3, 2]])
def test_swapped_pair_flips_sdd21(order):
    s = random_s(2)
    sdd = mixed_mode(s)[0]
    swapped = mixed_mode(permuted(s, order))[0]
    assert np.allclose(swapped[:, 1, 0], -sdd[:, 1, 0])
    assert np.min(np.abs(sdd[:, 1, 0])) > 0.05


def test_inputs_and_outputs_exchanged():
    s = random_s(3)
    sdd = mixed_mode(s)[0]
    exchanged = mixed_mode(permuted(s, [2, 3, 0, 1]))[0]
    assert np.allclose(exchanged[:, 1, 0], sdd[:, 0, 1])
    assert np.allclose(exchanged[:, 0, 1], sdd[:, 1, 0])
    assert np.allclose(exchanged[:, 0, 0], sdd[:, 1, 1])
    assert np.min(np.abs(sdd[:, 1, 0] - sdd[:, 0, 1])) > 0.05


@pytest.mark.parametrize("shape", [(5, 3, 3), (4, 4), (5, 4, 3), (5, 16)])
def test_wrong_shape_fails(shape):
    with pytest.raises(DataError):
        mixed_mode(np.ones(shape, dtype=complex))


def test_missing_entry_fails():
    vectors = {f"s_{i}_{j}": np.ones(3) for i in range(1, 5) for j in range(1, 5)}
    del vectors["s_2_3"]
    with pytest.raises(DataError, match="s_2_3"):
        single_ended(vectors)
    s = random_s(4)
    s[2, 1, 3] = np.nan
    with pytest.raises(DataError, match="nan"):
        mixed_mode(s)
