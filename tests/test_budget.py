# ==============================================================================
# test_budget.py  Line-gain expression, ladder check and loss allocation
# ==============================================================================
import cmath
import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ta_budget import (CORRECTED, DESIGN_LINES, DESIGN_TERMINATIONS, FORMS, PEAKING, TRACKING_DB,
                       Lines, Stage, Terminations, allocate, budget_s21_db, form_error_db,
                       form_figures, gate_cutoffs, ladder_s21, line_gain, validity)
from ta_measure import DataError, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
LADDER = ROOT / "tests" / "cases" / "budget_ladder.sp"
MATCHED = Terminations(source=50.0, gate=50.0, reverse=50.0, load=50.0)


def copies(count, gm=40e-3, capacitance=320e-15, scale=2.0, gds=0.0, rg=0.0):
    """Stages that are 1/scale copies, gate and drain loads equal."""
    return [Stage(gm=gm / scale ** i, cgs=capacitance / 2 / scale ** i,
                  cgd=capacitance / 4 / scale ** i, cn=capacitance / 4 / scale ** i,
                  cdb=capacitance / 2 / scale ** i, gds=gds / scale ** i, rg=rg * scale ** i)
            for i in range(count)]


def copy_lines(count, inductance=800e-12, scale=2.0):
    sections = tuple(inductance / scale ** i for i in range(count))
    return Lines(gate=sections, drain=sections, gate_taps=(0.0,) * count,
                 drain_taps=(0.0,) * count)


# uniform line, K = 1
def test_uniform_low_frequency_gain():
    # 800 pH on 320 fF is 50 ohm, so three stages of 40 mS give N gm Z0 / 2 = 3.
    gain = line_gain([1e6], copies(3, scale=1.0), copy_lines(3, scale=1.0), MATCHED)
    assert gain.termination == pytest.approx(1.0, rel=1e-12)
    assert abs(gain.s21[0]) == pytest.approx(3.0, rel=1e-6)
    assert gain.s21_db[0] == pytest.approx(20 * math.log10(3.0), abs=1e-5)


def test_uniform_gain_scales_with_count_and_impedance():
    one = abs(line_gain([1e6], copies(1, scale=1.0), copy_lines(1, scale=1.0), MATCHED).s21[0])
    two = abs(line_gain([1e6], copies(2, scale=1.0), copy_lines(2, scale=1.0), MATCHED).s21[0])
    assert one == pytest.approx(1.0, rel=1e-6)
    assert two == pytest.approx(2.0, rel=1e-6)

    # Four times the inductance is 100 ohm, terminated in 100 ohm.
    hundred = Terminations(source=100.0, gate=100.0, reverse=100.0, load=100.0)
    gain = line_gain([1e6], copies(1, scale=1.0), copy_lines(1, 3200e-12, 1.0), hundred)
    assert abs(gain.s21[0]) == pytest.approx(2.0, rel=1e-6)


@pytest.mark.parametrize("frequency", [2e9, 6e9, 10e9])
def test_uniform_lossy_line_against_eq5(frequency):
    # Eq. (5) of the reference, its cutoff term read with the square that
    # Eq. (12) carries, with A_d and A_g from Eqs. (8) and (9).
    count, gm, gds, inductance, capacitance = 3, 40e-3, 2e-3, 800e-12, 320e-15
    gain = line_gain([frequency], copies(count, gm, capacitance, 1.0, gds),
                     copy_lines(count, inductance, 1.0), MATCHED, "devices")
    omega = 2 * math.pi * frequency
    cutoff = 2 / math.sqrt(inductance * capacitance)
    ratio = (omega / cutoff) ** 2
    q = omega * inductance / (2 * math.pi * 10e9 * inductance / 10)
    drain = cmath.sqrt((-4 * ratio + inductance * omega * gds / q)
                       + 1j * (4 / q * ratio + inductance * omega * gds)).real
    gate = cmath.sqrt(-4 * ratio + 1j * 4 / q * ratio).real
    series = 1j * omega * inductance + omega * inductance / q
    r0_drain = cmath.sqrt(series / (gds + 1j * omega * capacitance)).real
    r0_gate = cmath.sqrt(series / (1j * omega * capacitance)).real
    spread = drain - gate
    expected = (gm * math.sqrt(r0_drain * r0_gate) * math.sinh(0.5 * count * spread)
                * math.exp(-count * (drain + gate) / 2)
                / (2 * math.sqrt(1 - ratio) * math.sinh(0.5 * spread)))
    assert 20 * math.log10(abs(gain.s21[0]) / expected) == pytest.approx(0.0, abs=1e-3)


# down-sized line, K = 2
@pytest.mark.parametrize("form", ["stages", "k2"])
def test_downsized_lossless_hand_value(form):
    # fc = 1 / (pi sqrt(800p 320f)) = 19.894 GHz, so at 10 GHz
    # sqrt(1 - (10 / 159.15)^2) / (1 - (10 / 19.894)^2) = 1.335448, and the
    # three stages add in phase: 1.335448 * 25 * 0.070 = 2.337017, 7.3732 dB.
    gain = line_gain([10e9], copies(3), copy_lines(3), MATCHED, "ideal", form)
    assert abs(gain.s21[0]) == pytest.approx(2.337017, rel=1e-6)
    assert gain.s21_db[0] == pytest.approx(7.3732, abs=1e-4)


@pytest.mark.parametrize("form", ["stages", "k2"])
def test_downsized_lossy_line_hand_value(form):
    # At 10 GHz the inductor Q is 10, so Eq. (9) gives
    # A_g = Re sqrt(-1.010668 + 0.101067j) = 0.050203 Np for the first section.
    # Every stage's path is the gate and drain lines' 1.75 first sections, and
    # R0 = 50 Re sqrt(1 - 0.1j) = 50.0623 ohm:
    # 1.335448 * 0.5 * 50.0623 * 0.070 * exp(-0.087855) = 2.143126, 6.6210 dB.
    gain = line_gain([10e9], copies(3), copy_lines(3), MATCHED, "lines", form)
    assert abs(gain.s21[0]) == pytest.approx(2.143126, rel=1e-5)
    assert gain.s21_db[0] == pytest.approx(6.6210, abs=1e-4)


def test_printed_gate_sum():
    # As printed, Eq. (12) runs stage 1's gate sum to N - 1, which for two
    # lossless stages delays it by one more section, theta = j w sqrt(L C):
    # |e^(-j 2.5 phi) + e^(-j 1.5 phi) / 2| in place of 1.5.
    frequency, inductance, capacitance = 6e9, 800e-12, 320e-15
    phase = 2 * math.pi * frequency * math.sqrt(inductance * capacitance)
    cutoff = 1 / (math.pi * math.sqrt(inductance * capacitance))
    prefactor = (math.sqrt(1 - (frequency / (4 * cutoff)) ** 2)
                 / (1 - (frequency / cutoff) ** 2))
    expected = prefactor * 25 * 40e-3 * abs(cmath.exp(-2.5j * phase)
                                            + 0.5 * cmath.exp(-1.5j * phase))
    gain = line_gain([frequency], copies(2), copy_lines(2), MATCHED, "ideal", "k2_printed")
    assert abs(gain.s21[0]) == pytest.approx(expected, rel=1e-9)
    following = line_gain([frequency], copies(2), copy_lines(2), MATCHED, "ideal", "k2")
    assert abs(following.s21[0]) == pytest.approx(prefactor * 25 * 40e-3 * 1.5, rel=1e-9)


@pytest.mark.parametrize("variant", ["ideal", "lines", "devices"])
def test_exact_copies_give_both_forms_alike(variant):
    frequency = [2e9, 6e9, 10e9]
    stages = copies(3, gds=3e-3, rg=6.0)
    stages_form = line_gain(frequency, stages, copy_lines(3), DESIGN_TERMINATIONS, variant)
    k2_form = line_gain(frequency, stages, copy_lines(3), DESIGN_TERMINATIONS, variant, "k2")
    assert np.allclose(stages_form.s21, k2_form.s21, rtol=1e-12, atol=0)


def test_variants_reduce_to_each_other():
    frequency = [2e9, 6e9, 10e9]
    lossless_devices = copies(3)
    lines = line_gain(frequency, lossless_devices, copy_lines(3), MATCHED, "lines").s21
    devices = line_gain(frequency, lossless_devices, copy_lines(3), MATCHED, "devices").s21
    assert np.allclose(lines, devices, rtol=1e-12, atol=0)
    high_q = Lines(**{**copy_lines(3).__dict__, "q": 1e12})
    ideal = line_gain(frequency, lossless_devices, copy_lines(3), MATCHED, "ideal").s21
    assert np.allclose(line_gain(frequency, lossless_devices, high_q, MATCHED, "lines").s21,
                       ideal, rtol=1e-9, atol=0)


# this design
DESIGN_STAGES = [
    {"gm": 60e-3, "cgs": 180e-15, "cgd": 65e-15, "cn": 62e-15, "cdb": 85e-15, "gds": 3e-3,
     "rg": 6.0},
    {"gm": 30e-3, "cgs": 92e-15, "cgd": 33e-15, "cn": 31e-15, "cdb": 44e-15, "gds": 1.5e-3,
     "rg": 12.0},
    {"gm": 15.5e-3, "cgs": 47e-15, "cgd": 16.5e-15, "cn": 15.5e-15, "cdb": 23e-15,
     "gds": 0.78e-3, "rg": 24.0},
]


def test_design_low_frequency_limit():
    # At low frequency every tap sits on one node: S21 = 2 (1/2) sum gm (50 || 56).
    gain = line_gain([1e6], DESIGN_STAGES)
    drain = 50.0 * 56.0 / 106.0
    assert abs(gain.s21[0]) == pytest.approx(105.5e-3 * drain, rel=1e-5)
    assert gain.termination != pytest.approx(1.0, abs=1e-3)


def test_dict_and_dataclass_stages_agree():
    frequency = [2e9, 6e9, 10e9]
    stages = [Stage(**stage) for stage in DESIGN_STAGES]
    for form in FORMS:
        assert np.array_equal(budget_s21_db(frequency, DESIGN_STAGES, form=form)["devices"],
                              budget_s21_db(frequency, stages, form=form)["devices"])


# bad input
def changed(index, **values):
    stages = [dict(stage) for stage in DESIGN_STAGES]
    stages[index].update(values)
    return stages


@pytest.mark.parametrize("stages", [
    changed(0, gm=0.0), changed(1, gm=-30e-3), changed(2, cgs=0.0), changed(0, cdb=-1e-15),
    changed(1, cgd=0.0), changed(2, cn=-1e-15), changed(0, gds=-1e-3), changed(1, rg=-1.0),
    changed(0, gm=float("nan")), changed(2, cgs=float("inf")), changed(1, rg="ten"),
    [{key: value for key, value in DESIGN_STAGES[0].items() if key != "cdb"}] + DESIGN_STAGES[1:],
    changed(0, vth=0.4), [], "stage",
])
def test_bad_stages_fail(stages):
    with pytest.raises(ValueError):
        line_gain([2e9], stages)


@pytest.mark.parametrize("lines", [
    Lines(gate=(816e-12, 408e-12)),
    Lines(drain=(892e-12, 446e-12, 223e-12, 111e-12)),
    Lines(drain_taps=(84.6e-15, 48.3e-15)),
    Lines(gate=(816e-12, 0.0, 204e-12)),
    Lines(gate_taps=(10e-15, -10e-15, 10e-15)),
    Lines(q=0.0),
])
def test_bad_lines_fail(lines):
    with pytest.raises(ValueError):
        line_gain([2e9], DESIGN_STAGES, lines)


@pytest.mark.parametrize("frequency", [[], [float("nan")], [0.0], [-2e9], [30e9], [[2e9]]])
def test_bad_frequency_fails(frequency):
    with pytest.raises(ValueError):
        line_gain(frequency, DESIGN_STAGES)


def test_bad_variant_form_or_termination_fails():
    with pytest.raises(ValueError):
        line_gain([2e9], DESIGN_STAGES, variant="lossless")
    with pytest.raises(ValueError):
        line_gain([2e9], DESIGN_STAGES, form="k3")
    with pytest.raises(ValueError):
        line_gain([2e9], DESIGN_STAGES, terminations=Terminations(reverse=0.0))


# ideal-element ladder in ngspice
SUFFIX = {"": "", "f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6", "m": "e-3", "k": "e3",
          "meg": "e6", "g": "e9"}
LADDER_VECTORS = {"ideal": "v(dout1)", "lines": "v(dout2)", "devices": "v(dout3)",
                  "cgd": "v(dout4)", "outside": "v(out5)", "gds": "v(dout6)",
                  "rg": "v(dout7)"}

# Expression (stages form) less ladder, dB, as listed in Error budget of the
# down-sized line gain, section 5. They are the expression's own error, pinned
# so that the document and the code cannot part.
LADDER_DIFFERENCE = {
    "ideal": {2e9: -0.01, 6e9: 0.13, 10e9: 1.48},
    "lines": {2e9: -0.49, 6e9: -0.30, 10e9: 1.50},
    "devices": {2e9: -0.39, 6e9: 0.16, 10e9: 1.89},
}
PINNED = 0.02
LOW_FREQUENCY = 0.02


def deck_parameters(deck):
    text = Path(deck).read_text()
    found = {}
    for line in re.findall(r"^\.param (.*)$", text, re.M):
        for name, number, suffix in re.findall(r"(\w+)=([0-9.]+)([a-z]*)", line):
            found[name] = float(number + SUFFIX[suffix])
    return found


def ladder_circuit(deck):
    values = deck_parameters(deck)
    names = ["gm", "cgs", "cgd", "cn", "cdb", "gds", "rg"]
    stages = [{name: values[f"{name}{n}"] for name in names} for n in (1, 2, 3)]
    lines = Lines(gate=tuple(values[f"lg{n}"] for n in (1, 2, 3)),
                  drain=tuple(values[f"ld{n}"] for n in (1, 2, 3)),
                  gate_taps=tuple(values[f"tg{n}"] for n in (1, 2, 3)),
                  drain_taps=tuple(values[f"td{n}"] for n in (1, 2, 3)),
                  q=values["q"], q_frequency=values["fq"])
    terminations = Terminations(source=values["rs"], gate=values["rgt"],
                                reverse=values["rrev"], load=values["rl"])
    return stages, lines, terminations


def run_ladder(folder):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    result = subprocess.run(["ngspice", "-b", str(LADDER)], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    assert not re.search(r"^\s*error", result.stdout + result.stderr, re.I | re.M), \
        result.stdout + result.stderr
    return folder / "ladder.dat"


def read_ladder(path):
    frequency, vectors = read_wrdata(path, 12, "frequency")
    if not np.allclose(frequency, np.arange(1, 13) * 1e9, rtol=1e-9, atol=0):
        raise DataError(f"{path}: sweep is not 1 to 12 GHz in 1 GHz steps")
    missing = [name for name in LADDER_VECTORS.values() if name not in vectors]
    if missing or any(not np.iscomplexobj(vectors[name]) for name in LADDER_VECTORS.values()):
        raise DataError(f"{path}: missing or real vectors {missing}")
    return frequency, {variant: -2 * vectors[name] for variant, name in LADDER_VECTORS.items()}


def ladder_table(frequency, ladder, stages, lines, terminations):
    """Expression against ladder, printed for the error budget document."""
    def row(label, values, unit="dB", digits=2):
        return f"{label:<28} {unit:<7}" + " ".join(f"{x:7.{digits}f}" for x in values)

    def db(values):
        return 20 * np.log10(np.abs(values))

    rows = [row("frequency", frequency / 1e9, "GHz", 0)]
    expression = {}
    for form in FORMS:
        for variant in ("ideal", "lines", "devices"):
            gain = line_gain(frequency, stages, lines, terminations, variant, form)
            if form == "stages":
                expression[variant] = gain.s21_db
                rows.append(row(f"expression {variant}", gain.s21_db))
            rows.append(row(f"{form} {variant} less ladder", gain.s21_db - db(ladder[variant])))
            rows.append(row(f"{form} {variant} phase", np.degrees(np.angle(
                gain.s21 / ladder[variant])), "degrees", 1))
    for peaking in PEAKING:
        gain = line_gain(frequency, stages, lines, terminations, "ideal", "stages", peaking)
        rows.append(row(f"{peaking} less ladder", gain.s21_db - db(ladder["ideal"])))
    for variant in LADDER_VECTORS:
        rows.append(row(f"ladder {variant}", db(ladder[variant])))

    # peaking term of Eq. (12), stage 1's cutoff and the output cutoff
    capacitance = np.array([stage["cgs"] + stage["cgd"] + stage["cn"] for stage in stages])
    cutoff = 1 / (np.pi * np.sqrt(np.array(lines.gate) * (capacitance + lines.gate_taps)))
    output = cutoff[0] * (cutoff[-1] / cutoff[0]) ** 1.5
    rows.append(row("peaking term", db(np.sqrt(1 - (frequency / output) ** 2)
                                        / (1 - (frequency / cutoff[0]) ** 2))))
    rows.append(row("line loss, expression", expression["ideal"] - expression["lines"]))
    rows.append(row("line loss, ladder", db(ladder["ideal"]) - db(ladder["lines"])))
    rows.append(row("device loss, expression", expression["lines"] - expression["devices"]))
    rows.append(row("device loss, ladder", db(ladder["lines"]) - db(ladder["devices"])))
    for name in ("gds", "rg"):
        alone = [{**stage, "rg" if name == "gds" else "gds": 0.0} for stage in stages]
        rows.append(row(f"{name} alone, expression", expression["lines"] - line_gain(
            frequency, alone, lines, terminations, "devices").s21_db))
        rows.append(row(f"{name} alone, ladder", db(ladder["lines"]) - db(ladder[name])))
    rows.append(row("residual Cgd, ladder", db(ladder["devices"]) - db(ladder["cgd"])))
    rows.append(row("outside, ladder", db(ladder["cgd"]) - db(ladder["outside"])))
    rows.append(row("cutoffs", np.append(cutoff, output) / 1e9, "GHz", 2))
    rows.append(row("termination factor", [line_gain(frequency, stages, lines, terminations,
                                                     "ideal", form).termination
                                           for form in FORMS], "", 4))
    return "\n".join(rows)


def test_ladder_is_this_design():
    stages, lines, terminations = ladder_circuit(LADDER)
    assert lines == DESIGN_LINES
    assert terminations == DESIGN_TERMINATIONS
    assert stages == DESIGN_STAGES


def test_ladder_against_expression(tmp_path):
    stages, lines, terminations = ladder_circuit(LADDER)
    frequency, ladder = read_ladder(run_ladder(tmp_path))
    print("\n" + ladder_table(frequency, ladder, stages, lines, terminations))

    # Where the line is short against a wavelength the expression is exact.
    ideal = line_gain(frequency, stages, lines, terminations, "ideal")
    low = 20 * math.log10(abs(ideal.s21[0] / ladder["ideal"][0]))
    assert low == pytest.approx(0.0, abs=LOW_FREQUENCY)

    for variant, pinned in LADDER_DIFFERENCE.items():
        gain = line_gain(frequency, stages, lines, terminations, variant)
        for at, expected in pinned.items():
            index = int(np.argmin(np.abs(frequency - at)))
            difference = gain.s21_db[index] - 20 * np.log10(abs(ladder[variant][index]))
            assert difference == pytest.approx(expected, abs=PINNED), (variant, at)
    for variant in ("cgd", "outside", "gds", "rg"):
        assert np.all(np.abs(ladder[variant]) > 1.0)


# The nodal solve and the ngspice deck are the same circuit.
NODAL_VARIANTS = {"ideal": "ideal", "lines": "lines", "devices": "devices", "bridge": "cgd"}


def test_nodal_ladder_against_ngspice(tmp_path):
    stages, lines, terminations = ladder_circuit(LADDER)
    frequency, ladder = read_ladder(run_ladder(tmp_path))
    for variant, deck_variant in NODAL_VARIANTS.items():
        nodal = ladder_s21(frequency, stages, lines, terminations, variant)
        assert np.allclose(20 * np.log10(np.abs(nodal)), 20 * np.log10(np.abs(ladder[deck_variant])),
                           rtol=0, atol=1e-3), variant
        assert np.allclose(np.angle(nodal / ladder[deck_variant]), 0, atol=1e-4), variant


def test_nodal_ladder_low_frequency_gain():
    # At 10 MHz the lossless ladder gives the sum of gm times the drain load.
    stages, lines, terminations = ladder_circuit(LADDER)
    gm = sum(stage["gm"] for stage in stages)
    drain = terminations.load * terminations.reverse / (terminations.load + terminations.reverse)
    expected = 2 * terminations.gate / (terminations.source + terminations.gate) * gm * drain
    assert abs(ladder_s21([10e6], stages, lines, terminations, "ideal")[0]) == pytest.approx(
        expected, rel=1e-3)
    doubled = [{**stage, "gm": 2 * stage["gm"]} for stage in stages]
    assert abs(ladder_s21([10e6], doubled, lines, terminations, "ideal")[0]) == pytest.approx(
        2 * expected, rel=1e-3)


def test_nodal_ladder_bad_input_fails():
    stages, lines, terminations = ladder_circuit(LADDER)
    with pytest.raises(ValueError):
        ladder_s21([2e9], stages, lines, terminations, "lossless")
    with pytest.raises(ValueError):
        ladder_s21([2e9], stages[:2], lines, terminations)
    with pytest.raises(ValueError):
        ladder_s21([2e9], [{**stages[0], "cgs": float("nan")}] + stages[1:], lines, terminations)
    with pytest.raises(ValueError):
        ladder_s21([-2e9], stages, lines, terminations)


def test_signed_zero_keeps_the_lagging_root():
    # imported here, as the only test of a private helper
    from ta_budget.line_gain import _propagation
    assert _propagation(np.array([complex(-4.0, -0.0)]))[0] == 2j


def test_garbled_ladder_output_fails(tmp_path):
    path = run_ladder(tmp_path)
    text = path.read_text()
    truncated = tmp_path / "truncated.dat"
    truncated.write_text(text[:-30])
    with pytest.raises(DataError):
        read_ladder(truncated)
    words = tmp_path / "words.dat"
    words.write_text(text.replace("e+09", "GHz", 1))
    with pytest.raises(DataError):
        read_ladder(words)
    short = tmp_path / "short.dat"
    short.write_text("\n".join(text.splitlines()[:6]) + "\n")
    with pytest.raises(DataError):
        read_ladder(short)
    with pytest.raises(DataError):
        read_ladder(tmp_path / "absent.dat")


# printed and corrected peaking terms near the first section's cutoff
# Stages near the tt fit of the schematic core, typed in, lossless. The gate
# line sits near 47 ohm against the 50 ohm source, as it does at every corner.
NEAR_TT = [
    {"gm": 74e-3,   "cgs": 224e-15,  "cgd": 96e-15,   "cn": 95e-15,   "cdb": 59e-15,
     "gds": 0.0, "rg": 0.0},
    {"gm": 37e-3,   "cgs": 112e-15,  "cgd": 47.5e-15, "cn": 47e-15,   "cdb": 30e-15,
     "gds": 0.0, "rg": 0.0},
    {"gm": 18.5e-3, "cgs": 56.5e-15, "cgd": 23.5e-15, "cn": 23.5e-15, "cdb": 14.5e-15,
     "gds": 0.0, "rg": 0.0},
]


def tapped_ladder_db(frequency, stages):
    """|S21| in dB of the lossless half circuit, its two lines solved apart.

    Written apart from ta_budget.ladder: the gate line gives each tap's voltage
    for 1 V behind the source, the drain line each tap's transimpedance to the
    load, and S21 = 2 |sum gm V Z| sqrt(Rs / RL).
    """
    lines, ends = DESIGN_LINES, DESIGN_TERMINATIONS
    gate_c = [s["cgs"] + s["cgd"] + s["cn"] + t for s, t in zip(stages, lines.gate_taps)]
    drain_c = [s["cdb"] + s["cgd"] + s["cn"] + t for s, t in zip(stages, lines.drain_taps)]
    gm = np.array([s["gm"] for s in stages])
    result = []
    for at in frequency:
        s = 2j * math.pi * at

        def nodal(sections, taps, first, last):
            inductors = ([sections[0] / 2] + [(a + b) / 2 for a, b in zip(sections, sections[1:])]
                         + [sections[-1] / 2])
            y = np.zeros((5, 5), dtype=complex)
            for node, inductance in enumerate(inductors):
                branch = 1 / (s * inductance)
                y[node, node] += branch
                y[node + 1, node + 1] += branch
                y[node, node + 1] -= branch
                y[node + 1, node] -= branch
            y[0, 0] += 1 / first
            y[4, 4] += 1 / last
            for node, capacitance in enumerate(taps, 1):
                y[node, node] += s * capacitance
            return y

        gate = nodal(lines.gate, gate_c, ends.source, ends.gate)
        drain = nodal(lines.drain, drain_c, ends.reverse, ends.load)
        drive = np.zeros(5, dtype=complex)
        drive[0] = 1 / ends.source
        voltage = np.linalg.solve(gate, drive)[1:4]
        transimpedance = np.linalg.inv(drain)[4, 1:4]
        result.append(2 * abs(np.sum(gm * voltage * transimpedance))
                      * math.sqrt(ends.source / ends.load))
    return 20 * np.log10(result)


def test_tapped_ladder_is_the_nodal_ladder():
    frequency = [1e6, 2e9, 6e9, 10e9]
    nodal = 20 * np.log10(np.abs(ladder_s21(frequency, NEAR_TT, variant="ideal")))
    assert np.allclose(tapped_ladder_db(frequency, NEAR_TT), nodal, rtol=0, atol=1e-3)


def test_printed_prefactor_error_near_first_cutoff():
    # fc1 = 1 / (pi sqrt(979p (224 + 96 + 95 + 10)f)) = 15.605 GHz and
    # fout = fc1 (fc3 / fc1)^1.5 = 118.72 GHz. At 10 GHz, 0.64 fc1, the
    # printed term is sqrt(1 - (10 / 118.72)^2) / (1 - (10 / 15.605)^2),
    # 4.562 dB, while the ladder rises only 0.551 dB above its 1 MHz value:
    # the gate taps barely rise with a 47 ohm line behind a 50 ohm source.
    # With the expression's flat sum 0.007 dB under the ladder at 1 MHz, the
    # printed error is 4.562 - 0.551 - 0.007 = 4.004 dB. At 6 GHz, 0.38 fc1,
    # it is 1.378 - 0.341 - 0.003 = 1.034 dB.
    cutoff = gate_cutoffs(NEAR_TT)
    assert cutoff[0] == pytest.approx(15.605e9, rel=1e-4)
    frequency = np.array([6e9, 10e9])
    ladder = tapped_ladder_db(frequency, NEAR_TT)
    printed = line_gain(frequency, NEAR_TT, peaking="printed").s21_db
    assert printed - ladder == pytest.approx([1.034, 4.004], abs=0.02)

    # The printed less the unpeaked sum is the printed term itself.
    output = cutoff[0] * (cutoff[2] / cutoff[0]) ** 1.5
    term = np.sqrt(1 - (frequency / output) ** 2) / (1 - (frequency / cutoff[0]) ** 2)
    assert 20 * np.log10(term) == pytest.approx([1.378, 4.562], abs=0.001)
    plain = line_gain(frequency, NEAR_TT, peaking="none").s21_db
    assert printed - plain == pytest.approx(20 * np.log10(term), abs=1e-9)


def test_corrected_form_tracks_ladder_near_first_cutoff():
    # Each stage takes the cutoff term of Eq. (5) with its own section's
    # cutoff: 1 / sqrt(1 - (f / fcn)^2) with fcn 15.605, 30.905 and 60.363 GHz.
    # Against the ladder it is 0.114 dB high at 6 GHz and 0.972 dB at 10 GHz,
    # where the printed form is 1.034 and 4.004 dB high.
    assert CORRECTED == "sections_root"
    frequency = np.array([6e9, 10e9])
    ladder = tapped_ladder_db(frequency, NEAR_TT)
    corrected = line_gain(frequency, NEAR_TT, peaking=CORRECTED).s21_db - ladder
    assert corrected == pytest.approx([0.114, 0.972], abs=0.02)
    assert abs(corrected[0]) < TRACKING_DB
    printed = line_gain(frequency, NEAR_TT, peaking="printed").s21_db - ladder
    assert np.all(np.abs(corrected) < np.abs(printed) / 4)

    # the same from the package's own error
    assert form_error_db(frequency, NEAR_TT, CORRECTED) == pytest.approx(corrected, abs=1e-3)


def test_range_of_validity():
    # Within 0.5 dB of the ladder the printed form holds to 4.43 GHz, 0.284
    # of fc1, and the corrected form to 8.39 GHz, 0.538 of fc1.
    printed = validity(NEAR_TT, "printed")
    corrected = validity(NEAR_TT, CORRECTED)
    assert printed.frequency == pytest.approx(4.43e9, abs=0.03e9)
    assert printed.fraction == pytest.approx(0.284, abs=0.002)
    assert corrected.frequency == pytest.approx(8.39e9, abs=0.03e9)
    assert not printed.reached_end and not corrected.reached_end
    assert validity(NEAR_TT, CORRECTED, bar=20.0).reached_end
    assert validity(NEAR_TT, CORRECTED, bar=0.0).frequency == 0.0


def test_form_figures():
    figures = form_figures(NEAR_TT)
    assert list(figures)[0] == "budget_corrected_error_db"
    assert figures["budget_corrected_error_db"] == pytest.approx(0.1145, abs=0.002)
    assert figures["budget_printed_error_10g_db"] == pytest.approx(4.004, abs=0.02)
    assert figures["budget_cutoff_gate1_ghz"] == pytest.approx(15.605, abs=0.002)
    for name in ("printed", "sections", "corrected", "none"):
        for label in ("2g", "6g", "10g"):
            assert f"budget_{name}_error_{label}_db" in figures
        assert f"budget_{name}_valid_ghz" in figures
        assert f"budget_{name}_valid_fraction" in figures
    assert figures["budget_corrected_valid_ghz"] == pytest.approx(8.39, abs=0.03)
    assert figures["budget_gate1_ohm"] == pytest.approx(47.99, abs=0.01)
    assert all(isinstance(value, float) and math.isfinite(value) for value in figures.values())


def test_bad_peaking_fails():
    with pytest.raises(ValueError):
        line_gain([2e9], DESIGN_STAGES, peaking="square")
    with pytest.raises(ValueError):
        line_gain([2e9], DESIGN_STAGES, form="k2", peaking="none")
    assert set(PEAKING) == {"printed", "sections", "sections_root", "none"}


# allocation
FREQUENCY = [2e9, 6e9, 10e9]
EXPRESSION = [9.03, 9.73, 11.44]
IDEAL = [8.99, 9.21, 9.47]
CORNER = [9.04, 9.16, 9.27]
LINES = [8.86, 8.91, 8.81]
DEVICES = [7.65, 7.52, 7.24]
BRIDGE = [7.64, 7.44, 7.10]
SCHEMATIC = [7.30, 7.05, 6.70]
EXTRACTED = [7.10, 6.80, 6.35]
COLUMNS = (EXPRESSION, IDEAL, CORNER, LINES, DEVICES, BRIDGE, SCHEMATIC, EXTRACTED)


def test_allocation_hand_values():
    allocation = allocate(FREQUENCY, *COLUMNS)
    assert np.allclose(allocation.expression, [0.04, 0.52, 1.97], atol=1e-12)
    assert np.allclose(allocation.resistors, [-0.05, 0.05, 0.20], atol=1e-12)
    assert np.allclose(allocation.lines, [0.18, 0.25, 0.46], atol=1e-12)
    assert np.allclose(allocation.devices, [1.22, 1.47, 1.71], atol=1e-12)
    assert np.allclose(allocation.cgd, [0.01, 0.08, 0.14], atol=1e-12)
    assert np.allclose(allocation.residual, [0.34, 0.39, 0.40], atol=1e-12)
    assert np.allclose(allocation.extraction, [0.20, 0.25, 0.35], atol=1e-12)


def test_allocation_reconciles_exactly():
    generator = np.random.default_rng(7)
    for _ in range(200):
        values = [generator.uniform(-3, 12, 3) for _ in range(8)]
        allocation = allocate(FREQUENCY, *values)
        total = (allocation.ideal - allocation.expression - allocation.resistors - allocation.lines
                 - allocation.devices - allocation.residual - allocation.extraction)
        assert np.allclose(total, values[7], rtol=0, atol=1e-12)
        assert np.array_equal(allocation.extracted, values[7])


def test_allocation_frequency_order():
    order = [2, 0, 1]
    shuffled = [[column[i] for i in order] for column in (FREQUENCY,) + COLUMNS]
    assert allocate(*shuffled).figures() == allocate(FREQUENCY, *COLUMNS).figures()


@pytest.mark.parametrize("residuals", [[0.1, -0.42, 0.3], [0.3, -0.42, 0.1],
                                       [-0.42, 0.1, 0.3], [0.3, 0.1, -0.42]])
def test_worst_residual_in_any_order(residuals):
    # The ladder ends at 7.3 dB, so the schematic S21 sets each residual.
    expression, ideal, corner = [9.5] * 3, [9.0] * 3, [8.9] * 3
    lines, devices, bridge = [8.5] * 3, [7.5] * 3, [7.3] * 3
    schematic = [7.3 - residual for residual in residuals]
    extracted = [value - 0.2 for value in schematic]
    allocation = allocate(FREQUENCY, expression, ideal, corner, lines, devices, bridge, schematic,
                          extracted)
    assert np.allclose(allocation.residual, residuals, atol=1e-12)
    assert allocation.worst_residual == pytest.approx(0.42, abs=1e-12)


def test_allocation_table():
    allocation = allocate(FREQUENCY, *COLUMNS)
    parsed = {}
    for line in allocation.table().splitlines():
        match = re.fullmatch(r"([a-z0-9_]+) = (\S+)", line)
        assert match, f"unexpected line: {line!r}"
        parsed[match[1]] = float(match[2])
    assert list(parsed)[0] == "budget_residual_db"
    assert parsed["budget_residual_db"] == pytest.approx(0.40, abs=1e-9)
    names = ("ideal", "expression", "resistors", "lines", "devices", "cgd", "residual",
             "extraction", "extracted")
    for label in ("2g", "6g", "10g"):
        for name in names:
            assert f"budget_{name}_{label}_db" in parsed
    assert parsed["budget_residual_2g_db"] == pytest.approx(0.34, abs=1e-9)
    assert parsed["budget_extraction_10g_db"] == pytest.approx(0.35, abs=1e-9)
    assert parsed["budget_expression_10g_db"] == pytest.approx(1.97, abs=1e-9)
    assert len(parsed) == 1 + 3 * len(names)


NAN = float("nan")


def replaced(index, value):
    columns = list(COLUMNS)
    columns[index] = value
    return [FREQUENCY] + columns


@pytest.mark.parametrize("arguments", [
    replaced(0, [NAN, 9.7, 11.4]),
    replaced(7, [7.1, float("inf"), 6.3]),
    [[2e9, 6e9, NAN]] + list(COLUMNS),
    [[2e9, 6e9, 12e9]] + list(COLUMNS),
    [[2e9, 6e9, 6e9]] + list(COLUMNS),
    [[2e9, 10e9]] + [column[:2] for column in COLUMNS],
    replaced(4, DEVICES[:2]),
    replaced(5, BRIDGE + [7.0]),
    [[2e9, 6e9, 10e9, 12e9]] + [column + [6.0] for column in COLUMNS],
    replaced(3, ["high", 8.9, 8.8]),
    replaced(5, 0.1),
])
def test_bad_allocation_input_fails(arguments):
    with pytest.raises(ValueError):
        allocate(*arguments)
