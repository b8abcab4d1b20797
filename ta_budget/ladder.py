# ==============================================================================
# ladder.py  Ideal-element half circuit and the expression's error
# ==============================================================================
import math
from dataclasses import dataclass

import numpy as np

from .line_gain import (CORRECTED, DESIGN_LINES, DESIGN_TERMINATIONS, PEAKING, _frequency,
                        _output_cutoff, _row, _stage, gate_cutoffs, line_gain)

# what each step of the ladder adds
LADDER_VARIANTS = {
    "ideal":   {"lines": False, "devices": False, "bridge": False},
    "lines":   {"lines": True,  "devices": False, "bridge": False},
    "devices": {"lines": True,  "devices": True,  "bridge": False},
    "bridge":  {"lines": True,  "devices": True,  "bridge": True},
}

# gate line gin, g1 to g3, gend; internal gates; drain line din, d1 to d3, dout
GATE = [0, 1, 2, 3, 4]
INNER = [5, 6, 7]
DRAIN = [8, 9, 10, 11, 12]
NODES = 13


def _half_sections(sections):
    # half-sections at both ends, as the amplifier's lines are written
    return [sections[0] / 2] + [(a + b) / 2 for a, b in zip(sections, sections[1:])] + [sections[-1] / 2]


def ladder_s21(frequency, stages, lines=DESIGN_LINES, terminations=DESIGN_TERMINATIONS,
               variant="devices"):
    """S21 between 50 ohm ports of the half circuit, complex, per frequency.

    The neutralised pair loads its gate with Cgs + Cgd + Cn and its drain with
    Cdb + Cgd + Cn. The "bridge" variant also puts what is left, Cgd - Cn,
    between gate and drain, taking it off both taps.
    """
    if variant not in LADDER_VARIANTS:
        raise ValueError(f"variant must be one of {tuple(LADDER_VARIANTS)}, got {variant!r}")
    step = LADDER_VARIANTS[variant]
    frequency = _frequency(frequency)
    try:
        stages = [_stage(index, stage) for index, stage in enumerate(stages, 1)]
    except TypeError:
        raise ValueError("stages must be a list") from None
    if len(stages) != 3:
        raise ValueError(f"the ladder has three stages, got {len(stages)}")
    gate_l = _half_sections(_row("gate sections", lines.gate, 3, True))
    drain_l = _half_sections(_row("drain sections", lines.drain, 3, True))
    gate_taps = _row("gate taps", lines.gate_taps, 3, False)
    drain_taps = _row("drain taps", lines.drain_taps, 3, False)
    series_r = 2 * math.pi * lines.q_frequency / lines.q if step["lines"] else 0.0

    omega = 2 * math.pi * frequency
    s = 1j * omega[:, None, None]
    y = np.zeros((frequency.size, NODES, NODES), dtype=complex)

    def branch(a, b, admittance):
        y[:, a, a] += admittance
        y[:, b, b] += admittance
        y[:, a, b] -= admittance
        y[:, b, a] -= admittance

    def shunt(a, admittance):
        y[:, a, a] += admittance

    # lines and terminations
    for nodes, inductances in ((GATE, gate_l), (DRAIN, drain_l)):
        for a, b, inductance in zip(nodes, nodes[1:], inductances):
            branch(a, b, 1 / (s[:, 0, 0] * inductance + series_r * inductance))
    shunt(GATE[0], 1 / terminations.source)
    shunt(GATE[-1], 1 / terminations.gate)
    shunt(DRAIN[0], 1 / terminations.reverse)
    shunt(DRAIN[-1], 1 / terminations.load)

    # stages
    for index, stage in enumerate(stages):
        gate, inner, drain = GATE[index + 1], INNER[index], DRAIN[index + 1]
        bridge = stage.cgd - stage.cn if step["bridge"] else 0.0
        rg = stage.rg if step["devices"] else 0.0
        gds = stage.gds if step["devices"] else 0.0
        if rg > 0:
            branch(gate, inner, 1 / rg)
        else:
            branch(gate, inner, 1e9)
        shunt(inner, s[:, 0, 0] * stage.cgs)
        shunt(gate, s[:, 0, 0] * (stage.cgd + stage.cn - bridge + gate_taps[index]))
        shunt(drain, s[:, 0, 0] * (stage.cdb + stage.cgd + stage.cn - bridge + drain_taps[index]) + gds)
        branch(gate, drain, s[:, 0, 0] * bridge)
        # the pair sinks gm v from its drain
        y[:, drain, inner] += stage.gm

    current = np.zeros((frequency.size, NODES), dtype=complex)
    current[:, GATE[0]] = 1 / terminations.source
    voltage = np.linalg.solve(y, current[..., None])[..., 0]
    return -2 * voltage[:, DRAIN[-1]] * math.sqrt(terminations.source / terminations.load)


def ladder_s21_db(frequency, stages, lines=DESIGN_LINES, terminations=DESIGN_TERMINATIONS):
    """S21 in dB of every ladder variant, {variant: array}."""
    return {variant: 20 * np.log10(np.abs(ladder_s21(frequency, stages, lines, terminations, variant)))
            for variant in LADDER_VARIANTS}


# ------------------------------------------------------------------------------
# The expression's forms against the ideal ladder
# ------------------------------------------------------------------------------
# A budget that allocates losses of a few tenths of a dB needs its expression
# within half a dB of the circuit it stands for.
TRACKING_DB = 0.5
FORM_FREQUENCIES = (2e9, 6e9, 10e9)
HELD = (2e9, 6e9)

# validity sweep, from 100 MHz in 50 MHz steps to 0.95 of the lower cutoff
SWEEP_START = 100e6
SWEEP_STEP  = 50e6
SWEEP_END   = 0.95


@dataclass(frozen=True)
class Validity:
    """Where a form of the expression holds within a bar of the ideal ladder."""
    cutoff: float       # first gate section's cutoff, Hz
    frequency: float    # highest frequency below which the form holds, Hz
    bar: float          # dB
    reached_end: bool   # the sweep ended within the bar

    @property
    def fraction(self):
        return float(self.frequency / self.cutoff)


def form_error_db(frequency, stages, peaking="printed", lines=DESIGN_LINES,
                  terminations=DESIGN_TERMINATIONS):
    """The expression's ideal S21 less the ideal ladder's, in dB, per frequency."""
    expression = line_gain(frequency, stages, lines, terminations, "ideal", "stages", peaking)
    ladder = ladder_s21(frequency, stages, lines, terminations, "ideal")
    return expression.s21_db - 20 * np.log10(np.abs(ladder))


def validity(stages, peaking="printed", bar=TRACKING_DB, lines=DESIGN_LINES,
             terminations=DESIGN_TERMINATIONS):
    """Highest frequency below which the form stays within bar dB of the ladder."""
    cutoffs = gate_cutoffs(stages, lines)
    limit = min(cutoffs[0], _output_cutoff(cutoffs))
    sweep = np.arange(SWEEP_START, SWEEP_END * limit, SWEEP_STEP)
    error = np.abs(form_error_db(sweep, stages, peaking, lines, terminations))
    outside = np.flatnonzero(error > bar)
    if outside.size == 0:
        return Validity(cutoffs[0], float(sweep[-1]), bar, True)
    index = int(outside[0])
    if index == 0:
        return Validity(cutoffs[0], 0.0, bar, False)

    # the crossing, linear between the last point within and the first outside
    below, above = sweep[index - 1], sweep[index]
    within, beyond = error[index - 1], error[index]
    crossing = below + (bar - within) * (above - below) / (beyond - within)
    return Validity(cutoffs[0], float(crossing), bar, False)


def form_figures(stages, lines=DESIGN_LINES, terminations=DESIGN_TERMINATIONS):
    """Cutoffs, each form's error and the validity of the printed and corrected forms.

    {name: value}, with budget_corrected_error_db, the corrected form's worst
    absolute error at 2 and 6 GHz, first.
    """
    frequency = np.array(FORM_FREQUENCIES)
    errors = {peaking: form_error_db(frequency, stages, peaking, lines, terminations)
              for peaking in PEAKING}
    held = [FORM_FREQUENCIES.index(at) for at in HELD]
    figures = {"budget_corrected_error_db": float(np.max(np.abs(errors[CORRECTED][held])))}
    for index, cutoff in enumerate(gate_cutoffs(stages, lines), 1):
        figures[f"budget_cutoff_gate{index}_ghz"] = float(cutoff / 1e9)

    # the first gate section's impedance, against the 50 ohm source
    first = _stage(1, stages[0])
    load = first.cgs + first.cgd + first.cn + lines.gate_taps[0]
    figures["budget_gate1_ohm"] = math.sqrt(lines.gate[0] / load)

    names = {"printed": "printed", "sections": "sections", CORRECTED: "corrected", "none": "none"}
    for peaking in PEAKING:
        held_range = validity(stages, peaking, TRACKING_DB, lines, terminations)
        figures[f"budget_{names[peaking]}_valid_ghz"] = held_range.frequency / 1e9
        figures[f"budget_{names[peaking]}_valid_fraction"] = held_range.fraction
    for peaking in PEAKING:
        for index, at in enumerate(FORM_FREQUENCIES):
            figures[f"budget_{names[peaking]}_error_{at / 1e9:g}g_db"] = float(errors[peaking][index])
    return figures
