# ==============================================================================
# line_gain.py  Down-sized line-gain expression with its loss variants
# ==============================================================================
import math
from dataclasses import dataclass, fields

import numpy as np

# The expression is that of Yazdi and Heydari, The Design and Analysis of
# Non-Uniform Down-Sized Differential Distributed Amplifiers: the attenuation
# of one section from section 2, Eqs. (6) to (9), and the down-sized line gain
# from section 3, Eqs. (10) to (12).

VARIANTS = ("ideal", "lines", "devices")
FORMS = ("stages", "k2", "k2_printed")
PEAKING = ("printed", "sections", "sections_root", "none")
CORRECTED = "sections_root"
SCALE = 2.0


@dataclass(frozen=True)
class Stage:
    """One stage of the half circuit, per device of the pair, in SI units."""
    gm: float
    cgs: float
    cgd: float
    cn: float
    cdb: float
    gds: float
    rg: float


# The drain pads are cap_cmim squares of 7, 5 and 3.5 um, taken at the kit's
# typical 1.5 fF/um2 and 0.04 fF/um of edge.
@dataclass(frozen=True)
class Lines:
    """Full line sections, tap loads outside the core and the inductor Q."""
    gate: tuple = (979e-12, 490e-12, 245e-12)
    drain: tuple = (1070e-12, 535e-12, 268e-12)
    gate_taps: tuple = (10e-15, 10e-15, 10e-15)           # wire loads
    drain_taps: tuple = (84.6e-15, 48.3e-15, 28.9e-15)    # wire loads and pads
    q: float = 10.0
    q_frequency: float = 10e9


@dataclass(frozen=True)
class Terminations:
    """Source port, gate termination, reverse termination and load, per side."""
    source: float = 50.0
    gate: float = 50.0
    reverse: float = 56.0
    load: float = 50.0


DESIGN_LINES = Lines()
DESIGN_TERMINATIONS = Terminations()


@dataclass(frozen=True)
class LineGain:
    """Expression value and S21 between the ports, per frequency."""
    frequency: np.ndarray
    expression: np.ndarray
    termination: float
    s21: np.ndarray

    @property
    def s21_db(self):
        return 20 * np.log10(np.abs(self.s21))


# checks
def _finite(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a number: {value!r}") from None
    if not math.isfinite(number):
        raise ValueError(f"{name} is {number}")
    return number


def _stage(index, stage):
    names = [field.name for field in fields(Stage)]
    if isinstance(stage, Stage):
        values = {name: getattr(stage, name) for name in names}
    elif isinstance(stage, dict):
        missing = [name for name in names if name not in stage]
        extra = [name for name in stage if name not in names]
        if missing or extra:
            raise ValueError(f"stage {index}: missing {missing}, unknown {extra}")
        values = dict(stage)
    else:
        raise ValueError(f"stage {index} is neither a Stage nor a dict")
    values = {name: _finite(f"stage {index} {name}", values[name]) for name in names}

    # A pair without neutralisation has cn = 0, and the variants that leave
    # gds and rg out take them as zero.
    for name in ("gm", "cgs", "cgd", "cdb"):
        if values[name] <= 0:
            raise ValueError(f"stage {index} {name} must be positive, got {values[name]}")
    for name in ("cn", "gds", "rg"):
        if values[name] < 0:
            raise ValueError(f"stage {index} {name} must not be negative, got {values[name]}")
    return Stage(**values)


def _row(name, values, count, positive):
    try:
        values = [_finite(f"{name}[{index}]", value) for index, value in enumerate(values)]
    except TypeError:
        raise ValueError(f"{name} is not a list of numbers") from None
    if len(values) != count:
        raise ValueError(f"{name} has {len(values)} entries for {count} stages")
    if any(value <= 0 if positive else value < 0 for value in values):
        raise ValueError(f"{name} must be {'positive' if positive else 'non-negative'}")
    return np.array(values)


def _frequency(frequency):
    frequency = np.atleast_1d(np.asarray(frequency, dtype=float))
    if frequency.ndim != 1 or frequency.size == 0:
        raise ValueError("frequency must be a non-empty list of values")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise ValueError("frequency must be finite and positive")
    return frequency


# line sections
def _propagation(product):
    # The principal root of -w^2 L C + 0j can come out as -j when the zero is
    # signed, so both parts are taken positive, as a passive section's are.
    root = np.sqrt(product)
    return np.abs(root.real) + 1j * np.abs(root.imag)


def _sections(frequency, stages, lines, variant):
    count = len(stages)
    gate = _row("gate sections", lines.gate, count, True)
    drain = _row("drain sections", lines.drain, count, True)
    gate_taps = _row("gate taps", lines.gate_taps, count, False)
    drain_taps = _row("drain taps", lines.drain_taps, count, False)
    q = _finite("q", lines.q)
    q_frequency = _finite("q frequency", lines.q_frequency)
    if q <= 0 or q_frequency <= 0:
        raise ValueError("q and its frequency must be positive")

    # tap capacitance
    # The neutralised pair loads each gate with Cgs + Cgd + Cn with its drain
    # quiet. What is left bridging gate and drain, Cgd - Cn, is not in the
    # expression and is budgeted from a model run instead.
    gm = np.array([stage.gm for stage in stages])
    cgs = np.array([stage.cgs for stage in stages])
    gate_c = np.array([stage.cgs + stage.cgd + stage.cn for stage in stages]) + gate_taps
    drain_c = np.array([stage.cdb + stage.cgd + stage.cn for stage in stages]) + drain_taps
    with_lines = variant in ("lines", "devices")
    with_devices = variant == "devices"
    gds = np.array([stage.gds for stage in stages]) if with_devices else np.zeros(count)
    rg = np.array([stage.rg for stage in stages]) if with_devices else np.zeros(count)

    # series and shunt arms, section 2, Eqs. (6) and (7)
    # Gate resistance is not in the reference. It is taken in series with Cgs
    # alone, as in the model's gm cell, which adds a shunt loss to the gate
    # line and divides the voltage that reaches gm.
    omega = 2 * math.pi * frequency[:, None]
    series_r = 2 * math.pi * q_frequency / q if with_lines else 0.0
    gate_z = 1j * omega * gate + series_r * gate
    drain_z = 1j * omega * drain + series_r * drain
    gate_node = 1 + 1j * omega * rg * cgs
    gate_y = 1j * omega * (gate_c - cgs + cgs / gate_node)
    drain_y = gds + 1j * omega * drain_c

    return {
        "gm": gm,
        "theta_gate": _propagation(gate_z * gate_y),
        "theta_drain": _propagation(drain_z * drain_y),
        "r0_gate": np.sqrt(gate_z / gate_y).real,
        "r0_drain": np.sqrt(drain_z / drain_y).real,
        "r0_gate_lossless": np.sqrt(gate / gate_c),
        "r0_drain_lossless": np.sqrt(drain / drain_c),
        "drive": 1 / gate_node,
        "cutoff": 2 / np.sqrt(gate * gate_c),
    }


# expression
def _stages_form(omega, line, peaking):
    # Eqs. (10) and (11) with each section's own propagation constant. Stage n
    # is reached through the whole gate sections before it and half its own,
    # and leaves through half its own drain section and the whole ones after
    # it. For 1/K copies this is Eq. (12), since theta/K^n is half of
    # theta/K^(n-1) for K = 2.
    theta_gate, theta_drain = line["theta_gate"], line["theta_drain"]
    gate_before = np.cumsum(theta_gate, axis=1) - theta_gate
    drain_after = np.cumsum(theta_drain[:, ::-1], axis=1)[:, ::-1] - theta_drain
    exponent = gate_before + (theta_gate + theta_drain) / 2 + drain_after
    terms = (line["gm"] * np.sqrt(line["r0_gate"] * line["r0_drain"]) * line["drive"]
             * np.exp(-exponent))

    return 0.5 * (_peaking(omega, line["cutoff"], peaking) * terms).sum(axis=1)


def _k2_form(omega, line, count, printed):
    # Eq. (12) with every stage taken from the first as a 1/K copy. As printed,
    # its gate sum runs to N - 1 for every stage, where Eq. (11) runs it to
    # n - 1. The default follows Eq. (11).
    theta_gate, theta_drain = line["theta_gate"][:, 0], line["theta_drain"][:, 0]
    total = np.zeros(omega.size, dtype=complex)
    for n in range(1, count + 1):
        gate_end = count - 1 if printed else n - 1
        gate = sum(theta_gate / SCALE ** (i - 1) for i in range(1, gate_end + 1))
        drain = sum(theta_drain / SCALE ** i for i in range(n, count))
        exponent = (theta_drain + theta_gate) / SCALE ** n + gate + drain
        total += line["gm"][0] / SCALE ** (n - 1) * np.exp(-exponent)
    cutoff = line["cutoff"][0]
    r0 = np.sqrt(line["r0_gate"][:, 0] * line["r0_drain"][:, 0])
    return (_prefactor(omega, cutoff, SCALE ** count * cutoff) * 0.5 * r0
            * line["drive"][:, 0] * total)


def _output_cutoff(cutoff):
    # Eq. (12) takes its output cutoff as K^N times the first section's. With
    # unequal steps K^(N-1) is read from the first and last sections.
    count = cutoff.size
    if count == 1:
        return cutoff[0]
    return cutoff[0] * (cutoff[-1] / cutoff[0]) ** (count / (count - 1))


def _prefactor(omega, cutoff, output):
    return np.sqrt(1 - (omega / output) ** 2) / (1 - (omega / cutoff) ** 2)


def _peaking(omega, cutoff, peaking):
    """Peaking term P_n(w), one column a stage.

    printed: Eq. (12), the first gate section's cutoff wc1 for every stage,
    P = sqrt(1 - (w / wout)^2) / (1 - (w / wc1)^2).
    sections: the same term with each stage's own section cutoff wcn.
    sections_root: the cutoff term of Eq. (5) with each stage's own section
    cutoff, P_n = 1 / sqrt(1 - (w / wcn)^2).
    none: P = 1, the stages' sum alone.
    """
    w = omega[:, None]
    output = _output_cutoff(cutoff)
    if peaking == "printed":
        return np.repeat(_prefactor(w, cutoff[0], output), cutoff.size, axis=1)
    if peaking == "sections":
        return _prefactor(w, cutoff[None, :], output)
    if peaking == "sections_root":
        return 1 / np.sqrt(1 - (w / cutoff[None, :]) ** 2)
    return np.ones((omega.size, cutoff.size))


def _termination_factor(line, terminations, form, count):
    # The expression assumes lines matched at both ends. This factor makes its
    # lossless low-frequency limit equal that of the terminated circuit, whose
    # taps all sit on one node there.
    names = [field.name for field in fields(Terminations)]
    ohms = {name: _finite(f"{name} termination", getattr(terminations, name))
            for name in names}
    if any(value <= 0 for value in ohms.values()):
        raise ValueError("terminations must be positive")
    if form == "stages":
        gm = line["gm"]
        r0 = np.sqrt(line["r0_gate_lossless"] * line["r0_drain_lossless"])
    else:
        gm = line["gm"][0] / SCALE ** np.arange(count)
        first = math.sqrt(line["r0_gate_lossless"][0] * line["r0_drain_lossless"][0])
        r0 = np.full(count, first)
    expression = 0.5 * np.sum(gm * r0)
    drain = ohms["load"] * ohms["reverse"] / (ohms["load"] + ohms["reverse"])
    circuit = (2 * ohms["gate"] / (ohms["source"] + ohms["gate"]) * np.sum(gm) * drain
               * math.sqrt(ohms["source"] / ohms["load"]))
    return float(circuit / expression)


def line_gain(frequency, stages, lines=DESIGN_LINES, terminations=DESIGN_TERMINATIONS,
              variant="ideal", form="stages", peaking="printed"):
    """Differential voltage gain of the half circuit and S21 between the ports.

    variant: "ideal" (lossless lines, gm and capacitances only), "lines" (with
    the inductors' series resistance) or "devices" (also gds and rg).
    form: "stages" (each stage and section its own values), "k2" (Eq. (12),
    stages 2 on as 1/K copies of stage 1) or "k2_printed" (Eq. (12) letter by
    letter). The pair's inversion is left out, as in the reference.
    peaking: the stages form's peaking term, "printed" (Eq. (12)) or one of
    the corrected terms "sections", "sections_root" and "none" (see _peaking).
    The k2 forms take the printed term only.
    """
    if variant not in VARIANTS:
        raise ValueError(f"variant must be one of {VARIANTS}, got {variant!r}")
    if form not in FORMS:
        raise ValueError(f"form must be one of {FORMS}, got {form!r}")
    if peaking not in PEAKING:
        raise ValueError(f"peaking must be one of {PEAKING}, got {peaking!r}")
    if form != "stages" and peaking != "printed":
        raise ValueError(f"the {form} form takes the printed peaking term only")
    frequency = _frequency(frequency)
    try:
        stages = [_stage(index, stage) for index, stage in enumerate(stages, 1)]
    except TypeError:
        raise ValueError("stages must be a list") from None
    if not stages:
        raise ValueError("no stages")
    line = _sections(frequency, stages, lines, variant)

    # Above the first gate section's cutoff the image parameters are void.
    limit = min(line["cutoff"][0], _output_cutoff(line["cutoff"])) / (2 * math.pi)
    if np.any(frequency >= limit):
        raise ValueError(f"frequency reaches the first gate section's cutoff, "
                         f"{limit / 1e9:.4g} GHz")
    omega = 2 * math.pi * frequency
    if form == "stages":
        expression = _stages_form(omega, line, peaking)
    else:
        expression = _k2_form(omega, line, len(stages), form == "k2_printed")
    termination = _termination_factor(line, terminations, form, len(stages))
    return LineGain(frequency, expression, termination, termination * expression)


def budget_s21_db(frequency, stages, lines=DESIGN_LINES, terminations=DESIGN_TERMINATIONS,
                  form="stages", peaking="printed"):
    """S21 in dB of the three variants, {variant: array}."""
    return {variant: line_gain(frequency, stages, lines, terminations, variant, form,
                               peaking).s21_db
            for variant in VARIANTS}


def gate_cutoffs(stages, lines=DESIGN_LINES):
    """Each gate section's cutoff wc / 2 pi in Hz, from the stages' loads."""
    stages = [_stage(index, stage) for index, stage in enumerate(stages, 1)]
    line = _sections(np.array([1e9]), stages, lines, "ideal")
    return line["cutoff"] / (2 * math.pi)
