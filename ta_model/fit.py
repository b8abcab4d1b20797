# ==============================================================================
# fit.py  gm cell parameters from a block's admittances
# ==============================================================================
from dataclasses import asdict, dataclass

import numpy as np
from scipy.interpolate import CubicSpline
from scipy.optimize import brentq, least_squares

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

    # large signal, from the DC sweeps
    isteer: float = None    # A, steered current at full tanh
    vfloor: float = None    # V, drain voltage of no current
    vknee: float = None     # V, drain limit knee width
    vdrain: float = None    # V, operating drain voltage

    def as_dict(self):
        return {name: value for name, value in asdict(self).items() if value is not None}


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


# ------------------------------------------------------------------------------
# Large signal, from DC sweeps of the block
# ------------------------------------------------------------------------------
# The tanh scale is set so that the fundamental of a sine through the tanh
# falls STEER_DB at the same peak gate voltage as through the block's
# transfer. A least-squares fit of the transfer itself weighs the large
# inputs, where the pair saturates harder than a tanh, and compresses early
# in a tone. The pairs compress less in a 6 GHz tone than in their DC
# transfer, which a 1 dB match left 0.8 to 1.0 dB pessimistic at tt and
# ss_cold, so the match is made at half a dB, where the two differ less.
STEER_DB = 0.5

# The two must also agree at half that depth within this share of the
# amplitude, or the transfer is no tanh.
SHAPE_TOLERANCE = 0.08

# The drain limit is fitted out to where a side has lost 30% of its current.
DRAIN_RANGE = 0.3
KEPT_LEAST = 0.9

# A fit whose rms error exceeds this share of the largest fitted current
# describes some other curve.
FIT_TOLERANCE = 0.03

# half width of the local fit of the drain slope at the operating point
SLOPE_SPAN = 0.06
MIN_SWEEP = 8
ZERO_VOLT = 1e-9
PHASES = np.linspace(0, 2 * np.pi, 512, endpoint=False)


def steering_current(vin, gm, isteer):
    """Differential drain current of the gm cell for a differential gate voltage."""
    return 2 * isteer * np.tanh(gm * np.asarray(vin, dtype=float) / (2 * isteer))


def drain_limit(vdrain, vfloor, vknee):
    """Share of a side's current kept at a drain voltage."""
    return np.tanh((np.asarray(vdrain, dtype=float) - vfloor) / vknee)


def drain_sweep_current(vsweep, itail, gds, vfloor, vknee, vdrain):
    """Half the differential drain current of the gm cell, gates balanced,
    one drain swept and the other at the operating drain voltage."""
    vsweep = np.asarray(vsweep, dtype=float)
    slope = (1 - drain_limit(vdrain, vfloor, vknee) ** 2) / vknee
    return (itail / 2 * (drain_limit(vsweep, vfloor, vknee) - drain_limit(vdrain, vfloor, vknee))
            + (gds - itail * slope) / 2 * (vsweep - vdrain))


def _sweep(voltage, current, name):
    voltage = np.asarray(voltage, dtype=float)
    current = np.asarray(current, dtype=float)
    if voltage.ndim != 1 or voltage.shape != current.shape or voltage.size < MIN_SWEEP:
        raise DataError(f"{name} sweep needs equal voltage and current arrays of "
                        f"{MIN_SWEEP} points or more")
    if not np.all(np.isfinite(voltage)) or not np.all(np.isfinite(current)):
        raise DataError(f"{name} sweep holds nan or inf")
    order = np.argsort(voltage)
    voltage, current = voltage[order], current[order]
    if np.any(np.diff(voltage) <= 0):
        raise DataError(f"{name} sweep repeats a voltage")
    return voltage, current


def fundamental_drop_db(transfer, peak, slope):
    """Fundamental gain of a sine of the given peak through an odd transfer,
    in dB against the small-signal slope."""
    fundamental = 2 * np.mean(transfer(peak * np.sin(PHASES)) * np.sin(PHASES))
    return 20 * np.log10(fundamental / (slope * peak))


def tanh_depth(depth_db):
    """Peak of gm v / (2 isteer) at which the tanh's fundamental falls depth_db."""
    return brentq(lambda x: fundamental_drop_db(np.tanh, x, 1.0) + depth_db, 1e-3, 10.0)


def _depth_peak(transfer, slope, depth_db, highest):
    # peak gate voltage of a given fall of the fundamental
    if fundamental_drop_db(transfer, highest, slope) > -depth_db:
        raise DataError(f"the fundamental falls less than {depth_db:g} dB up to "
                        f"{highest:.3g} V, so the gate sweep is too short")
    if fundamental_drop_db(transfer, highest / 1000, slope) <= -depth_db:
        raise DataError(f"the fundamental is already {depth_db:g} dB below the fitted "
                        f"slope at {highest / 1000:.3g} V, so the transfer is no tanh")
    return brentq(lambda peak: fundamental_drop_db(transfer, peak, slope) + depth_db,
                  highest / 1000, highest)


def fit_steering(vin, differential, depth_db=STEER_DB):
    """(isteer, slope) of the tanh whose fundamental falls depth_db at the same
    peak gate voltage as that of a differential DC transfer."""
    vin, differential = _sweep(vin, differential, "gate")
    if vin[0] > -0.1 or vin[-1] < 0.1:
        raise DataError(f"gate sweep {vin[0]:.3g} to {vin[-1]:.3g} V must reach "
                        f"0.1 V each way")

    # odd part, free of the pair's offset; a stepped sweep's zero can land a
    # rounding error away from zero, which the spline would take as a point
    highest = min(-vin[0], vin[-1])
    voltage = vin[(vin > ZERO_VOLT) & (vin <= highest)]
    odd = (np.interp(voltage, vin, differential) - np.interp(-voltage, vin, differential)) / 2

    # Small-signal slope, odd terms to v^7 over the first nine points. Its
    # error is taken up by the depth, so a part in 10^4 matters at half a dB.
    if voltage.size < 9:
        raise DataError("fewer than nine gate points each way")
    basis = np.column_stack([voltage[:9] ** power for power in (1, 3, 5, 7)])
    slope = float(np.linalg.lstsq(basis, odd[:9], rcond=None)[0][0])
    if not slope > 0:
        raise DataError(f"drain current falls with the gate voltage ({slope:.4g} S), "
                        f"so a pair of pins is swapped")

    # the transfer, odd, through the origin
    transfer = CubicSpline(np.concatenate((-voltage[::-1], [0.0], voltage)),
                           np.concatenate((-odd[::-1], [0.0], odd)))

    # tanh scale at the depth
    peak = _depth_peak(transfer, slope, depth_db, highest)
    isteer = slope * peak / (2 * tanh_depth(depth_db))

    # shape at half the depth
    half = _depth_peak(transfer, slope, depth_db / 2, peak)
    tanh_half = 2 * isteer / slope * tanh_depth(depth_db / 2)
    if abs(tanh_half / half - 1) > SHAPE_TOLERANCE:
        raise DataError(f"the transfer falls {depth_db / 2:g} dB at {half:.3g} V, the tanh "
                        f"at {tanh_half:.3g} V, so the transfer is no tanh")
    return float(isteer), slope


def fit_drain_limit(vsweep, half, vdrain, itail):
    """(vfloor, vknee) of the drain limit that fits a sweep of one drain."""
    vsweep, half = _sweep(vsweep, half, "drain")
    if not itail > 0:
        raise DataError(f"tail current {itail:.4g} A is not positive")
    if not vsweep[0] < vdrain - 0.1 or not vsweep[-1] > vdrain + SLOPE_SPAN:
        raise DataError(f"drain sweep {vsweep[0]:.3g} to {vsweep[-1]:.3g} V does not "
                        f"bracket the operating point {vdrain:.3g} V")

    # less the value and slope at the operating point
    near = np.abs(vsweep - vdrain) <= SLOPE_SPAN
    if near.sum() < 3:
        raise DataError(f"fewer than three drain points within {SLOPE_SPAN} V of the "
                        f"operating point")
    local = np.polyfit(vsweep[near] - vdrain, half[near], 2)
    residual = half - local[2] - local[1] * (vsweep - vdrain)

    # down to the fit range
    lost = -residual / (itail / 2)
    reached = np.flatnonzero((vsweep < vdrain) & (lost >= DRAIN_RANGE))
    if not reached.size:
        raise DataError(f"a side keeps {1 - DRAIN_RANGE:.0%} of its current down to "
                        f"{vsweep[0]:.3g} V, so the drain sweep is too short or reversed")
    fitted = (vsweep >= vsweep[reached[-1]]) & (vsweep <= vdrain)
    if fitted.sum() < 4:
        raise DataError("fewer than four drain points in the fit range")

    def error(values):
        vfloor, vknee = values
        model = drain_sweep_current(vsweep[fitted], itail, 0.0, vfloor, vknee, vdrain)
        return model - residual[fitted]

    result = least_squares(error, [vdrain - 0.7, 0.2],
                           bounds=([-1.0, 0.01], [vdrain - 0.05, 1.0]))
    vfloor, vknee = (float(value) for value in result.x)
    spread = np.sqrt(np.mean(result.fun ** 2)) / np.max(np.abs(residual[fitted]))
    if spread > FIT_TOLERANCE:
        raise DataError(f"the drain limit fits the drain sweep only to {spread:.1%}")

    # the cell divides its steering by what the limit leaves at the operating point
    kept = float(drain_limit(vdrain, vfloor, vknee))
    if kept < KEPT_LEAST:
        raise DataError(f"the drain limit keeps only {kept:.1%} of a side's current at "
                        f"the operating point")
    return vfloor, vknee
