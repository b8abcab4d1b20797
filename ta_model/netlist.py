# ==============================================================================
# netlist.py  Amplifier netlists for the model bench
# ==============================================================================
import re
from pathlib import Path

from ta_measure import DataError

ROOT = Path(__file__).resolve().parents[1]
TOP = ROOT / "cells" / "ta_amp.spice"
CORE_LINE = re.compile(r"^(xcore\s.*\s)ta_core\s*$")


def amplifier_body(path=TOP):
    """The ta_amp subcircuit, from .subckt to .ends, without its includes."""
    lines = Path(path).read_text().splitlines()
    starts = [index for index, line in enumerate(lines) if line.lower().startswith(".subckt ta_amp ")]
    ends = [index for index, line in enumerate(lines) if line.lower().startswith(".ends ta_amp")]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise DataError(f"{path}: no single ta_amp subcircuit")
    return "\n".join(lines[starts[0]:ends[0] + 1]) + "\n"


def model_body(path=TOP, icm=None):
    """ta_amp with the drawn core replaced by the gm-cell core."""
    lines = amplifier_body(path).splitlines()
    cores = [index for index, line in enumerate(lines) if CORE_LINE.match(line)]
    if len(cores) != 1:
        raise DataError(f"{path}: {len(cores)} ta_core instances, expected one")
    card = "ta_core_model" if icm is None else f"ta_core_model icm={icm:.6g}"
    lines[cores[0]] = CORE_LINE.sub(rf"\g<1>{card}", lines[cores[0]])
    lines[0] = lines[0].replace("ta_amp", "ta_amp_model", 1)
    lines[-1] = lines[-1].replace("ta_amp", "ta_amp_model", 1)
    return "\n".join(lines) + "\n"
