# ==============================================================================
# budget.py  Error budget of the gain, and its expression's error
# ==============================================================================
import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from ta_budget import (DESIGN_TERMINATIONS, Stage, allocate, form_figures,  # noqa: E402
                       ladder_s21_db, line_gain)
from ta_measure import DataError  # noqa: E402
from ta_model import SimulationError, run_ngspice  # noqa: E402
from ta_model.runs import (COMPARED, SCHEMATIC, environment, fit_core, printed,  # noqa: E402
                           transistor_amplifier)

EXPRESSION_FIELDS = [field.name for field in fields(Stage)]
TEST_CURRENT = 1e-3


def terminations(env, folder):
    """Gate and reverse terminations at the corner, from the kit's rppd."""
    deck = f"""* terminations at the corner
.include {env['SIGNOFF_HEADER']}
xgate gate 0 0 rppd w=10u l=1.65u
xreverse reverse 0 0 rppd w=10u l=1.85u
igate 0 gate dc {TEST_CURRENT:g}
ireverse 0 reverse dc {TEST_CURRENT:g}
.control
op
print v(gate) v(reverse)
.endc
.end
"""
    values = printed(run_ngspice(deck, folder, "terminations"), ["v(gate)", "v(reverse)"])
    return replace(DESIGN_TERMINATIONS, gate=values["v(gate)"] / TEST_CURRENT,
                   reverse=values["v(reverse)"] / TEST_CURRENT)


def main():
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        operating, schematic_db = transistor_amplifier(env, folder, SCHEMATIC, "schematic")
        extracted_db = transistor_amplifier(env, folder)[1]

        # The devices as designed, so that extraction is a step of its own.
        stages, _ = fit_core(env, folder, operating, SCHEMATIC, "schematic_block")
        devices = [{name: getattr(values, name) for name in EXPRESSION_FIELDS}
                   for values in stages.values()]
        frequency = np.array(COMPARED)
        expression_db = line_gain(frequency, devices, variant="ideal").s21_db
        design = ladder_s21_db(frequency, devices)
        corner = ladder_s21_db(frequency, devices, terminations=terminations(env, folder))
        allocation = allocate(frequency, expression_db, design["ideal"], corner["ideal"],
                              corner["lines"], corner["devices"], corner["bridge"], schematic_db,
                              extracted_db)

        # the printed and corrected forms against the ideal ladder
        forms = form_figures(devices)
    except (DataError, SimulationError, ValueError, OSError) as error:
        sys.exit(f"budget.py: {error}")
    print(allocation.table(), end="")
    print("".join(f"{name} = {value:.6g}\n" for name, value in forms.items()), end="")


if __name__ == "__main__":
    main()
