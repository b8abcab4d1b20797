# ==============================================================================
# fit.py  gm cell parameters from a block's admittances
# ==============================================================================
from dataclasses import asdict, dataclass

import numpy as np

from ta_measure import DataError

STAGES = (1, 2, 3)

# Currents into the pins (gp, gn, dp, dn) of one stage under four drives,
# each an array over frequency:
#   gate     gates driven +1/2 and -1/2, drains at AC ground
#   drain    drains driven +1/2 and -1/2, gates at AC ground
#   drain_p  dp driven with 1, the rest at AC ground
#   drain_n  dn driven with 1, the rest at AC ground
DRIVES = ("gate", "drain", "drain_p", "drain_n")
PINS = ("gp", "gn", "dp", "dn")


@dataclass
class Stage:
    gm: float       # S, one side
    itail: float    # A
    cgs: float      # F
    cgd: float      # F, gate to own drain
    cn: float       # F, gate to opposite drain
    cdb: float      # F
    gds: float      # S, differential half circuit
    rg: float       # ohm

    def as_dict(self):
        return asdict(self)


def _through_origin(x, y):
    # least squares of y = a x
    return float(np.sum(x * y) / np.sum(x * x))


def _check(frequency, currents):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.ndim != 1 or frequency.size < 3:
        raise DataError("at least three frequencies are needed")
    if not np.all(np.isfinite(frequency)) or np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise DataError("frequencies must be positive, finite and increasing")
    checked = {}
    for drive in DRIVES:
        if drive not in currents:
            raise DataError(f"missing drive '{drive}'")
        checked[drive] = {}
        for pin in PINS:
            if pin not in currents[drive]:
                raise DataError(f"drive '{drive}' lacks pin '{pin}'")
            value = np.asarray(currents[drive][pin], dtype=complex)
            if value.shape != frequency.shape:
                raise DataError(f"drive '{drive}' pin '{pin}' has {value.size} points, "
                                f"frequency has {frequency.size}")
            if not np.all(np.isfinite(value)):
                raise DataError(f"drive '{drive}' pin '{pin}' holds nan or inf")
            checked[drive][pin] = value
    return frequency, checked


def fit_stage(frequency, currents, itail):
    """Stage parameters from the four drives of one stage."""
    frequency, currents = _check(frequency, currents)
    if not np.isfinite(itail) or itail <= 0:
        raise DataError(f"tail current {itail} A is not positive")
    omega = 2 * np.pi * frequency
    gate, drain = currents["gate"], currents["drain"]

    # feedback capacitances, one drain driven
    cgd = -(_through_origin(omega, currents["drain_p"]["gp"].imag)
            + _through_origin(omega, currents["drain_n"]["gn"].imag)) / 2
    cn = -(_through_origin(omega, currents["drain_p"]["gn"].imag)
           + _through_origin(omega, currents["drain_n"]["gp"].imag)) / 2

    # half-circuit admittances
    y11 = gate["gp"] - gate["gn"]
    y21 = gate["dp"] - gate["dn"]
    y22 = drain["dp"] - drain["dn"]

    # gate branch: rg in series with cgs
    z = 1 / (y11 - 1j * omega * (cgd + cn))
    rg = float(np.median(z.real))
    cgs = -1 / _through_origin(1 / omega, z.imag)

    # transconductance at the lowest frequency
    intrinsic = (y21 + 1j * omega * (cgd - cn)) * (1 + 1j * omega * rg * cgs)
    gm = float(intrinsic[0].real)

    # drain branch
    gds = float(y22[0].real)
    cdb = _through_origin(omega, y22.imag) - cgd - cn

    stage = Stage(gm=gm, itail=float(itail), cgs=cgs, cgd=cgd, cn=cn, cdb=cdb, gds=gds, rg=rg)
    for name in ("gm", "cgs", "cdb", "rg"):
        if not getattr(stage, name) > 0:
            raise DataError(f"fitted {name} = {getattr(stage, name):.4g} is not positive")
    for name in ("cgd", "cn", "gds"):
        if getattr(stage, name) < 0:
            raise DataError(f"fitted {name} = {getattr(stage, name):.4g} is negative")
    return stage


def stage_currents(stage, frequency):
    """Pin currents of the gm cell under the four drives, for a known answer."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    s = 1j * omega
    gate_branch = s * stage.cgs / (1 + s * stage.rg * stage.cgs)
    gm = stage.gm / (1 + s * stage.rg * stage.cgs)
    currents = {}

    # gates +1/2 and -1/2
    gp = 0.5 * (gate_branch + s * (stage.cgd + stage.cn))
    dp = 0.5 * (gm - s * (stage.cgd - stage.cn))
    currents["gate"] = {"gp": gp, "gn": -gp, "dp": dp, "dn": -dp}

    # drains +1/2 and -1/2
    dp = 0.5 * (stage.gds + s * (stage.cdb + stage.cgd + stage.cn))
    gp = -0.5 * s * (stage.cgd - stage.cn)
    currents["drain"] = {"gp": gp, "gn": -gp, "dp": dp, "dn": -dp}

    # one drain
    own = stage.gds / 2 + s * (stage.cdb + stage.cgd + stage.cn)
    currents["drain_p"] = {"gp": -s * stage.cgd, "gn": -s * stage.cn, "dp": own, "dn": -stage.gds / 2 + 0 * s}
    currents["drain_n"] = {"gp": -s * stage.cn, "gn": -s * stage.cgd, "dp": -stage.gds / 2 + 0 * s, "dn": own}
    return currents
