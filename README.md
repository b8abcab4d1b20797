# borderband-taper-amp

A fully differential distributed amplifier, delivered as hard IP on IHP SG13G2.
Three sg13_lv NMOS differential pairs tap an artificial gate line and drain line
on each side. Towards the load each stage's width, tail current and line
sections halve (K = 2), so the gate line's section cutoff rises along its
length while its image impedance stays near 55 ohm. A constant-gm reference makes gm
track an rppd resistor, rppd resistors terminate both lines, and cap_cmim
capacitors couple the input and output. The IP gives at least 6 dB of
differential gain, flat within 1.5 dB from 1 to 12 GHz, from a 1.2 V supply.

The block diagram below shows the p side. The n side mirrors it, and the tails
and the reference are shared. Tail currents are typical values.

```
inp -|Cin 10p|- Lg1/2 -+- (Lg1+Lg2)/2 -+- (Lg2+Lg3)/2 -+- Lg3/2 - Rg 50 - vgcm (replica, 20 pF)
                       g1p             g2p             g3p
        +----------------------------- ta_core -----------------------------+
        |  pair 1, 160 um         pair 2, 80 um          pair 3, 40 um      |
        |  cross-coupled Cgd neutralisation in each pair                    |
        |  tail 1, 23 mA          tail 2, 12 mA          tail 3, 6 mA       |
        |  constant-gm reference, start-up branch, enable                   |
        +-------------------------------------------------------------------+
                       d1p             d2p             d3p
vdd - Rd 55 - Ld1/2 ---+- (Ld1+Ld2)/2 -+- (Ld2+Ld3)/2 -+- Ld3/2 -+-|Cout 10p|- outp
                       pads with common-mode dampers             choke 40 nH - vdd
```

The main results are given in the table below, rounded from the CI run of
section 4 (`.ci/run` on a clean clone of 08a7391): the core and the gate and
drain networks are simulated from their extracted layouts, the lumped lines
and chokes from their models. Typical is tt; the worst is over the five
corners of the datasheet's section 3.

| Figure | Typical | Worst | Limit |
|---|---|---|---|
| Differential gain at 2 GHz | 8.5 dB | 7.0 dB (ss_hot) | at least 6 dB |
| Differential gain at 6 GHz | 8.1 dB | 6.2 dB (ss_hot), 9.5 dB (ff_cold) | at least 6 dB; drop 1.94 dB and rise 1.31 dB, each at most 2 dB |
| Gain ripple, 1 to 12 GHz | 0.69 dB | 1.44 dB (ss_cold) | at most 1.5 dB |
| Input and output match, 1 to 12 GHz | -10.5 and -10.8 dB | -9.5 dB (ff_cold) and -10.1 dB (ss_cold) | at most -7 dB |
| Noise figure at 6 GHz | 3.8 dB | 5.1 dB (ss_hot) | at most 8 dB |
| Gain-bandwidth product | 45 GHz | | at least 30 GHz (stretch) |
| Supply power at 1.2 V | 52.6 mW | 59.0 mW (tt devices, bcs passives) | at most 60 mW |
| Turn-on after enable | 39 to 53 ns | 71 ns (ss_cold) | at most 100 ns |
| Supply current with enable low | 4.5 uA | 7.2 uA (ff_hot) | at most 50 uA |
| Input 1 dB point at 6 GHz, transistors | -2.5 dBm | -3.5 dBm (ss_cold, of tt, ss_cold and ff_hot) | |
| Drawn area, core, gate network, drain network | 19,543, 30,128 and 51,547 um2 | | |

The datasheet, [ta_amp: tapered differential distributed amplifier on IHP
SG13G2](doc/datasheet.md), gives the pins, operating conditions, electrical
characteristics, curves, the behavioural model, the error budget, the planted
faults and the open items, each figure with the run that made it. The other
documents are listed in the table below.

| Document | Contents |
|---|---|
| [Design review of the distributed amplifier](doc/design_review.rst) | review findings, fixes and the runs that cover them |
| [Error budget of the down-sized line gain](doc/error_budget.md) | the line-gain expression, its ladder check and the loss allocation |
| [Corner crossings](doc/crossings.md) | the crossings of the specification's ranges, run outside CI |
| [Current density of the drawn core](doc/core_current.md) | every bias-carrying segment of the core with its current and the kit's limit, written by `make layout` |
| [Current density of the drawn gate network](doc/ta_gate_net_current.md) | the same for the gate network (replica and rz) |
| [Current density of the drawn drain network](doc/ta_drain_net_current.md) | the same for the drain network (reverse terminations) |
| [Bench run times](doc/bench_times.md) | each bench's time a corner in the release run of section 4 |
| Failure notes (doc/failures/) | each design failure met, with its cause and fix |

## 1. Blocks

The blocks are one SPICE subcircuit file each, listed below.

| Block | Subcircuits | File |
|---|---|---|
| Down-sized pairs | ta_pair1, ta_pair2, ta_pair3 | cells/ta_pairs.spice |
| Tail mirror, 4:2:1 | ta_tails | cells/ta_tails.spice |
| Constant-gm reference, start-up, enable | ta_bias | cells/ta_bias.spice |
| Input couplings, gate terminations, vgcm replica | ta_gate_net | cells/ta_gate_net.spice, drawn by layout/ta_gate_net.py |
| Reverse terminations, padding, output couplings, vdd decoupling | ta_drain_net | cells/ta_drain_net.spice, drawn by layout/ta_drain_net.py |
| Drawn core (pairs, tails, reference) | ta_core | cells/ta_core.spice, drawn by layout/ta_core.py |
| IP top with lumped lines, chokes and wire loads | ta_amp | cells/ta_amp.spice |
| Line inductors (Q = 10 at 10 GHz) and chokes (Q = 20 at 1 GHz) | ta_line_inductor, ta_choke | models/ta_inductors.spice |
| Behavioural gm cell, Verilog-A | ta_gm_cell | models/ta_gm_cell.va |
| Behavioural core, three gm cells | ta_core_model | models/ta_core_model.spice |

The measurement code is in ta_measure, the model's fit and runs in ta_model
and the error budget in ta_budget, each with pytest tests in tests/. The IP
has no clocked logic (the enable is an inverter inside the reference), so it
has no OpenROAD flow, no logic bench and no logic fault.

## 2. Use

The commands below run from the project's root. Each sets up a Python
environment in build/venv from requirements.txt on its first run.

| Command | What it does |
|---|---|
| `make sim` | draws the blocks, then the sparam and noise benches on their extraction at tt through `signoff sim`, printing their figures (about two minutes) |
| `make check` | the pytest tests beside the blocks' layout, the model and `signoff run` on every configuration in signoff/, then the open items of signoff/pending; fails on a failed test, SIGNOFF FAIL or ERROR |
| `make layout` | draws the core, the gate network and the drain network into build/gds/, one script of layout/ a block, each checking its bias-carrying metal against the kit's DC limits |
| `make model` | compiles models/ta_gm_cell.va into build/model/ta_gm_cell.osdi |
| `make touchstone` | four-port S-parameters of the extracted amplifier at the five corners, in build/touchstone/ |
| `make crossings` | the benches at the corner crossings of crossings/taper_amp_crossings.toml, outside CI |

`.ci/run` installs what CI needs and runs `make sim`, then `make check`, on a clean clone.

## 3. Tools

The project needs the tools below. The machine image provides all but the
Python packages, which `make` installs from requirements.txt.

| Tool | Use |
|---|---|
| signoff | the project's sign-off; its last line is the verdict, and only SIGNOFF PASS is signed off |
| ngspice 45 | every bench |
| OpenVAF | compiles the Verilog-A gm cell |
| KLayout 0.30 | draws the blocks from the kit's PCells (layout/ta_*.py) and their pictures (layout/plot_core.py) |
| Magic, Netgen and KLayout's DRC deck, run by signoff | DRC, LVS and capacitance extraction of the drawn blocks |
| IHP SG13G2 kit under PDK_ROOT | device models and PCells (sg13_lv_nmos, sg13_lv_pmos, rfnmos, rppd, cap_cmim) |
| Python 3.11 with numpy, scipy, pytest, matplotlib | measurement code, model fit, error budget, bench posts, tests, plots |
| GNU make | the commands above |

## 4. Status

`.ci/run` on a clean clone of 87fc7f1, with an empty HOME and run alone,
passed in 28.1 minutes (`time`: 28 min 9 s, 180 CPU minutes on the eight
cores): 299 pytest tests passed, and `signoff run` ended SIGNOFF PASS for the
amplifier (24 of 24 spec items in 22.4 minutes on the extracted blocks, the
6 GHz rise 1.31 dB and drop 1.94 dB, all three planted faults caught), the
slow, hot crossing, the supply power with bcs passives, and the three drawn
blocks (DRC, LVS, extraction, a row each and a planted LVS fault each), and
SIGNOFF OPEN for the bias configuration, whose three open rows stand out of
reach. The run before it, on 9a7995d, passed in 34.8 minutes (221 CPU
minutes), over the 30 minutes aimed at, once the drawn networks were
extracted; the model's fit and compression sweeps and the noise sweep were
then sized to what they read. The commits after 87fc7f1 change the
out-of-reach records of signoff/taper_amp_bias.toml from text to files (the
release refused text), README.md and doc/. `.ci/run` on a clean clone of
d2664af, which holds them, passed as well, in 29.9 minutes (29 min 51 s, 191
CPU minutes, a pytest run of 50 s beside its first minute), with the same
verdicts: CI time has less than a minute of margin to the 30 aimed at.
`.ci/run` on a clean clone of fe2c8a7, which runs `make sim` before `make
check`, passed in 20.5 minutes (20 min 28 s, 118 CPU minutes, `make sim`
under one minute) with the same verdicts. `.ci/run` on a clean clone of
08a7391, which moves the drain network's Metal4 pin straps (the datasheet,
section 4.5), passed in 30.0 minutes (29
min 58 s, 179 CPU minutes, `make check` 28 minutes), 2 s inside the 30 aimed
at, with the same verdicts: 299 pytest tests passed, the amplifier 24 of 24
spec items and 3 of 3 faults, the rise 1.31 dB and the drop 1.94 dB. The
results table above is rounded from that run. `.ci/run` on a clean clone of
a5e6f75, whose drawing is the same, passed with the same verdicts and
figures in 33.9 minutes (33 min 55 s, 196 CPU minutes), over the 30 aimed
at: the same work took 9% more CPU time than on 08a7391, so CI time has no
margin to the 30 minutes.

`signoff run CONFIG --release` was run once on every configuration, on the
clean clone of 87fc7f1 after its CI run, all seven side by side. The verdicts
are given in the table below.

| Configuration | Release verdict |
|---|---|
| signoff/taper_amp.toml | SIGNOFF PASS (24 of 24 spec items, 3 of 3 faults, rise 1.31 dB, drop 1.94 dB) |
| signoff/taper_amp_crossing.toml | SIGNOFF PASS |
| signoff/taper_amp_power.toml | SIGNOFF PASS |
| signoff/taper_amp_bias.toml | SIGNOFF OPEN on f3b8500: tail and feed headroom and the reference's supply change stand out of reach with three records each; on 87fc7f1 it ended SIGNOFF FAIL, because its out-of-reach records were text, not files |
| signoff/ta_core.toml | SIGNOFF PASS |
| signoff/ta_gate_net.toml | SIGNOFF PASS |
| signoff/ta_drain_net.toml | SIGNOFF PASS |

All five blocks are drawn, LVS clean and DRC clean by the kit's deck as
`signoff run` runs it (section 5 says what that deck leaves out), and the
amplifier's rows run on their extractions; the lines and chokes stay lumped
models, and the wires between the blocks estimated loads (the datasheet,
section 4.5). A reference held against the supply was designed, reviewed and
drawn, and gave a 6 GHz drop of 1.50 dB, but it broke the common-mode mu at
ff_cold and at the slow, hot crossing and is not built (the Design review
of the distributed amplifier, section 4). The rows not met are listed in
signoff/pending, which `make check` prints: three out of reach, one tool item
and the common-mode mu of the crossing ss_cold_high_supply (the Corner
crossings, section 2).

## 5. Known issues

The kit's DRC deck, as `signoff run` runs it, checks the rule Mn.e (at least
0.24 um beside a line wider than 0.39 um, over a run of more than 1.0 um) as
the separation of a metal from its own wide part. That separation reports
nothing when both lines are wider than 0.39 um, so a DRC pass says nothing of
Mn.e between two wide lines. A KLayout space check with projection (space
under 0.24 um over a run of more than 1.0 um) of Metal1 to Metal5 of the
three blocks drawn by 08a7391 found no such place. It was run once, outside
CI, and is not part of it.
