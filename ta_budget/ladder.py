# ==============================================================================
# ladder.py  Nodal solve of the ideal-element half circuit
# ==============================================================================
import math

import numpy as np

from .line_gain import DESIGN_LINES, DESIGN_TERMINATIONS, _frequency, _row, _stage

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
