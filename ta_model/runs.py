# ==============================================================================
# runs.py  Amplifier, block and model runs of the benches
# ==============================================================================
import os
import re
from pathlib import Path

import numpy as np

from ta_measure import (DataError, amplitude, db, mixed_mode, read_wrdata, require,
                        single_ended)

from .compression import compression_point, power_dbm
from .fit import DRIVES, PINS, STAGES, fit_stage
from .netlist import ROOT, amplifier_body, model_body
from .spice import run_ngspice

COMPARED = (2e9, 6e9, 10e9)
FIT_SWEEP = "lin 10 1g 10g"
TONE = 6e9
SOURCE_OHM = 50
# available input power, 2 dB steps
TONE_DBM = np.arange(-40.0, 6.1, 2.0)
TONE_STOP = 5.05e-9
TONE_WINDOW = (3e-9, 5e-9)
NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
S_NAMES = " ".join(f"s_{row}_{column}" for row in range(1, 5) for column in range(1, 5))

# ------------------------------------------------------------------------------
# Deck pieces
# ------------------------------------------------------------------------------
SUPPLY = """
* supply through 0.5 ohm and 1 nH
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n

* enable from a 50 ohm driver
ven enable 0 {vdd}
rdriver enable en 50
"""

PORTS = """
* ports, 50 ohm each
vp1 inp 0 dc 0 ac 1 portnum 1 z0 50
vp2 inn 0 dc 0 ac 0 portnum 2 z0 50
vp3 outp 0 dc 0 ac 0 portnum 3 z0 50
vp4 outn 0 dc 0 ac 0 portnum 4 z0 50
"""

# The schematic core with the gate and drain networks, as signoff reads them.
SCHEMATIC = tuple(ROOT / "cells" / name for name in (
    "ta_core.spice", "ta_pairs.spice", "ta_tails.spice", "ta_bias.spice",
    "ta_gate_net.spice", "ta_drain_net.spice"))

OPERATING_NETS = ("vdd", "xdut.d1p", "xdut.d1n", "xdut.d2p", "xdut.d2n", "xdut.d3p", "xdut.d3n")


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise DataError(f"not set: {', '.join(missing)}")
    return {name: os.environ[name] for name in names}


def includes(env, *extra, cells=None):
    cells = [env["SIGNOFF_NETLIST"]] if cells is None else list(cells)
    lines = [f".include {env['SIGNOFF_HEADER']}"] + [f".include {path}" for path in cells]
    lines += [f".include {ROOT / 'models' / 'ta_inductors.spice'}"]
    lines += [f".include {path}" for path in extra]
    return "\n".join(lines) + "\n"


def printed(log, names):
    """Values of 'name = number' lines that ngspice printed."""
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise DataError(f"'{name}' printed {len(found)} times, expected once")
        values[name] = float(found[0])
    return values


def differential_gain(path, frequencies):
    frequency, vectors = read_wrdata(path, 3, "frequency")
    sdd = mixed_mode(single_ended(vectors))[0]
    gain = db(sdd[:, 1, 0])
    result = []
    for target in frequencies:
        index = np.flatnonzero(np.isclose(frequency, target, rtol=1e-6))
        if index.size != 1:
            raise DataError(f"{path}: no point at {target / 1e9:g} GHz")
        result.append(float(gain[index[0]]))
    return np.array(result)


# ------------------------------------------------------------------------------
# Transistor amplifier
# ------------------------------------------------------------------------------
def transistor_amplifier(env, folder, cells=None, name="transistor"):
    """Operating point and Sdd21 of ta_amp, extracted core unless cells are given."""
    deck = (f"* {name} amplifier\n" + includes(env, cells=cells) + amplifier_body()
            + SUPPLY + PORTS + """
xdut inp inn outp outn en vdd 0 ta_amp

.control
op
print """ + " ".join(f"v({net})" for net in OPERATING_NETS) + f"""
sp lin 5 2g 10g
set wr_singlescale
set wr_vecnames
wrdata {name}_s.dat {S_NAMES}
.endc
.end
""")
    log = run_ngspice(deck, folder, name)
    operating = printed(log, [f"v({net})" for net in OPERATING_NETS])
    return operating, differential_gain(folder / f"{name}_s.dat", COMPARED)


# ------------------------------------------------------------------------------
# Block admittances of the core
# ------------------------------------------------------------------------------
def block_deck(env, operating, cells=None, name="block"):
    pins = [f"{kind}{stage}{side}" for stage in STAGES for kind in "gd" for side in "pn"]
    lines = ["* core admittances", includes(env, cells=cells).rstrip(),
             f"vsupply vdd 0 {operating['v(vdd)']:.6g}",
             "ven enable 0 {vdd}", "rdriver enable en 50", "",
             "* core, and its vgcm replica in the gate network",
             "xcore g1p g1n g2p g2n g3p g3n d1p d1n d2p d2n d3p d3n igcm_core en vdd 0 ta_core",
             "vigcm igcm_core igcm 0",
             "xgate inp inn linep linen linep linen igcm 0 ta_gate_net",
             "rinp inp 0 50", "rinn inn 0 50", "",
             "* bias feeds through 1 H, drive through 1 F"]
    for pin in pins:
        bias = "igcm" if pin[0] == "g" else f"bias_{pin}"
        lines.append(f"lfeed_{pin} {pin} {bias} 1")
        if pin[0] == "d":
            lines.append(f"vbias_{pin} bias_{pin} 0 {operating[f'v(xdut.{pin})']:.6g}")
        lines.append(f"cdrive_{pin} {pin} drive_{pin} 1")
        lines.append(f"vdrive_{pin} drive_{pin} 0 dc 0 ac 0")

    # one ac run a drive and a stage
    control = [".control", "set wr_singlescale", "set wr_vecnames", "op",
               "print " + " ".join(f"i(vbias_d{stage}{side})" for stage in STAGES for side in "pn")
               + " i(vigcm)"]
    for stage in STAGES:
        currents = " ".join(f"i(vdrive_{kind}{stage}{side})" for kind in "gd" for side in "pn")
        settings = {"gate": {f"g{stage}p": (0.5, 0), f"g{stage}n": (0.5, 180)},
                    "drain": {f"d{stage}p": (0.5, 0), f"d{stage}n": (0.5, 180)},
                    "drain_p": {f"d{stage}p": (1, 0)},
                    "drain_n": {f"d{stage}n": (1, 0)}}
        for drive in DRIVES:
            for pin, (magnitude, phase) in settings[drive].items():
                control.append(f"alter @vdrive_{pin}[acmag] = {magnitude}")
                control.append(f"alter @vdrive_{pin}[acphase] = {phase}")
            control.append(f"ac {FIT_SWEEP}")
            control.append(f"wrdata {name}_{stage}_{drive}.dat {currents}")
            for pin in settings[drive]:
                control.append(f"alter @vdrive_{pin}[acmag] = 0")
                control.append(f"alter @vdrive_{pin}[acphase] = 0")
    control += [".endc", ".end"]
    return "\n".join(lines + [""] + control) + "\n"


def fit_core(env, folder, operating, cells=None, name="block"):
    """Fitted stages and the vgcm reference current, extracted core unless cells are given."""
    log = run_ngspice(block_deck(env, operating, cells, name), folder, name)
    names = [f"i(vbias_d{stage}{side})" for stage in STAGES for side in "pn"] + ["i(vigcm)"]
    dc = printed(log, names)
    stages = {}
    for stage in STAGES:
        currents, frequency = {}, None
        for drive in DRIVES:
            frequency, vectors = read_wrdata(folder / f"{name}_{stage}_{drive}.dat", 3, "frequency")
            columns = require(vectors, *(f"i(vdrive_{kind}{stage}{side})" for kind in "gd" for side in "pn"))
            # current into the pin is the drive source's current reversed
            currents[drive] = {pin: -column for pin, column in zip(PINS, columns)}
        # drain current leaves each bias source
        itail = -(dc[f"i(vbias_d{stage}p)"] + dc[f"i(vbias_d{stage}n)"])
        stages[stage] = fit_stage(frequency, currents, itail)
    icm = dc["i(vigcm)"]
    if not icm > 0:
        raise DataError(f"reference current into vgcm is {icm:.4g} A, not positive")
    return stages, icm


# ------------------------------------------------------------------------------
# Model amplifier
# ------------------------------------------------------------------------------
def model_deck(env, stages, icm, title, bench):
    cards = "\n".join(
        f".model ta_gm_stage{stage} ta_gm_cell "
        + " ".join(f"{name}={value:.6g}" for name, value in values.as_dict().items())
        for stage, values in stages.items())
    return (f"* {title}\n"
            + includes(env, ROOT / "models" / "ta_core_model.spice") + cards + "\n"
            + model_body(icm=icm) + SUPPLY + bench)


def model_sparam(env, folder, stages, icm, name="model"):
    bench = PORTS + f"""
xdut inp inn outp outn en vdd 0 ta_amp_model

.control
sp lin 5 2g 10g
set wr_singlescale
set wr_vecnames
wrdata {name}_s.dat {S_NAMES}
.endc
.end
"""
    run_ngspice(model_deck(env, stages, icm, f"gm-cell amplifier, {name}", bench), folder, name)
    return differential_gain(folder / f"{name}_s.dat", COMPARED)


def model_compression(env, folder, stages, icm):
    # Available power from the 100 ohm differential source, EMF split in two.
    emf = np.sqrt(8 * 2 * SOURCE_OHM * 1e-3 * 10 ** (TONE_DBM / 10))
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    for index, value in enumerate(emf):
        control += [f"alter @vtonep[sin] = [ 0 {value / 2:.6g} {TONE:g} ]",
                    f"alter @vtonen[sin] = [ 0 {-value / 2:.6g} {TONE:g} ]",
                    f"tran 1p {TONE_STOP:g} {TONE_WINDOW[0] - 50e-12:g} 1p",
                    f"wrdata tone_{index}.dat v(outp) v(outn)"]
    control += [".endc", ".end"]
    bench = f"""
* tone from 50 ohm a side, 50 ohm loads
vtonep sourcep 0 dc 0 sin(0 1m {TONE:g})
vtonen sourcen 0 dc 0 sin(0 -1m {TONE:g})
rsourcep sourcep inp {SOURCE_OHM}
rsourcen sourcen inn {SOURCE_OHM}
rloadp outp 0 {SOURCE_OHM}
rloadn outn 0 {SOURCE_OHM}

xdut inp inn outp outn en vdd 0 ta_amp_model

* The rppd terminations stall the trapezoidal start at -40 C.
.option method=gear

""" + "\n".join(control) + "\n"
    run_ngspice(model_deck(env, stages, icm, "gm-cell compression", bench), folder, "compression")
    output_dbm = []
    for index in range(len(emf)):
        time, vectors = read_wrdata(folder / f"tone_{index}.dat", 100, "time")
        outp, outn = require(vectors, "v(outp)", "v(outn)")
        swing = amplitude(time, outp - outn, TONE, *TONE_WINDOW)
        output_dbm.append(power_dbm(swing, 2 * SOURCE_OHM))
    output_dbm = np.array(output_dbm)
    gain_db = output_dbm - TONE_DBM
    with open(folder / "compression.dat", "w") as handle:
        handle.write("pin_dbm pout_dbm gain_db\n")
        for row in zip(TONE_DBM, output_dbm, gain_db):
            handle.write(" ".join(f"{value:.4f}" for value in row) + "\n")
    return compression_point(TONE_DBM, gain_db)[0]
