# ==============================================================================
# allocation.py  Loss allocation reconciled with the extracted S21
# ==============================================================================
from dataclasses import dataclass

import numpy as np

FREQUENCIES = (2e9, 6e9, 10e9)
MATCH = 1e-6


@dataclass(frozen=True)
class Allocation:
    """The printed expression's S21 and the losses in dB, positive when S21 falls."""
    frequency: np.ndarray
    ideal: np.ndarray
    expression: np.ndarray
    resistors: np.ndarray
    lines: np.ndarray
    cgd: np.ndarray
    devices: np.ndarray
    residual: np.ndarray
    extraction: np.ndarray
    extracted: np.ndarray

    @property
    def worst_residual(self):
        return float(np.max(np.abs(self.residual)))

    def figures(self):
        """{name: value}, the worst residual first, then per frequency."""
        figures = {"budget_residual_db": self.worst_residual}
        for index, frequency in enumerate(self.frequency):
            label = f"{frequency / 1e9:g}g"
            for name in ("ideal", "expression", "resistors", "lines", "devices", "cgd",
                         "residual", "extraction", "extracted"):
                figures[f"budget_{name}_{label}_db"] = float(getattr(self, name)[index])
        return figures

    def table(self):
        """name = value lines."""
        return "".join(f"{name} = {value:.6g}\n" for name, value in self.figures().items())


def _column(name, values, count):
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if values.ndim != 1 or values.size != count:
        raise ValueError(f"{name} has {values.size} values for {count} frequencies")
    if not np.all(np.isfinite(values)):
        raise ValueError(f"{name} holds a value that is not finite")
    return values


def allocate(frequency, expression_db, ideal_db, corner_db, lines_db, devices_db, bridge_db,
             schematic_db, extracted_db):
    """Allocate the loss from the printed expression's S21 to the extracted S21.

    expression_db: the printed expression, ideal devices and lossless lines.
    ideal_db: the ideal-element ladder of the same half circuit, lossless, with
    the terminations' design values.
    corner_db, lines_db, devices_db, bridge_db: the ladder with the
    terminations at the corner, then with line loss, with gds and rg, and with
    the residual Cgd bridge.
    schematic_db, extracted_db: S21 of the transistor amplifier.
    Each holds one value per frequency, in the order of frequency, which must
    name 2, 6 and 10 GHz once each.
    """
    frequency = _column("frequency", frequency, len(FREQUENCIES))
    order = []
    for wanted in FREQUENCIES:
        found = np.flatnonzero(np.abs(frequency - wanted) <= MATCH * wanted)
        if found.size != 1:
            raise ValueError(f"frequency must hold {wanted / 1e9:g} GHz once, "
                             f"found {found.size} times")
        order.append(int(found[0]))
    count = len(FREQUENCIES)
    expression, ideal, corner, lines, devices, bridge, schematic, extracted = (
        _column(name, values, count)[order] for name, values in (
            ("expression_db", expression_db), ("ideal_db", ideal_db),
            ("corner_db", corner_db), ("lines_db", lines_db),
            ("devices_db", devices_db), ("bridge_db", bridge_db),
            ("schematic_db", schematic_db), ("extracted_db", extracted_db)))

    # Each step is the ladder's, so only the first is the printed expression's
    # own error. The residual is what lies outside the half circuit (couplings,
    # choke, line ends, the kit's passives and the gm cells' fit).
    return Allocation(frequency=np.array(FREQUENCIES), ideal=expression,
                      expression=expression - ideal, resistors=ideal - corner,
                      lines=corner - lines,
                      cgd=devices - bridge, devices=lines - bridge,
                      residual=bridge - schematic, extraction=schematic - extracted,
                      extracted=extracted)
