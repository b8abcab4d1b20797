# ==============================================================================
# spice.py  ngspice runs of the model bench
# ==============================================================================
import re
import subprocess
from pathlib import Path

FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|simulation\(s\) aborted|"
                     r"no such (vector|device)|cannot (open|find)|"
                     r"unknown (model|subckt|device)", re.IGNORECASE | re.MULTILINE)


class SimulationError(Exception):
    """An ngspice run that did not finish cleanly."""


def run_ngspice(deck, folder, name):
    """Write deck as NAME.sp in folder, run it, and return its log text."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}")
    found = FAILURE.search(log)
    if found:
        raise SimulationError(f"{name}: ngspice reported '{found.group(0).strip()}'")
    return log
