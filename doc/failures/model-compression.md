# Model compression not the transistors' (fixed)

**Seen.** A 6 GHz tone stepped up to 0 dBm available on the extracted
amplifier compresses 1 dB at -2.79 dBm at tt, -3.42 dBm at ss_cold and
-3.53 dBm at ff_hot (a compression bench of aeb78d9 to 4c5a16f, `signoff sim
signoff/taper_amp.toml compression --corner tt,ss_cold,ff_hot --samples 0`,
extracted core, six levels in 2 dB steps near the point). The gm cell of
2b63d54, which steers its tail current by itail/2 tanh(gm v / itail) and has
nothing that depends on the drain voltage, put the point at -5.44, -7.42 and
-2.31 dBm (`signoff sim signoff/taper_amp.toml model --corner
tt,ss_cold,ff_hot --samples 0` on 2b63d54, extracted core): 2.7 and 4.0 dB
pessimistic at tt and ss_cold, and 1.2 dB optimistic at ff_hot. At 0 dBm at tt
the stage 1 drain swings from 0.51 to 1.28 V while its common source sits
near 0.26 V (a 4 ns tone run of the extracted amplifier in a scratch deck).

**Cause.** Three things. The pairs are more linear than a tanh scaled by gm
and the tail current: in a DC sweep of the stage 1 block at tt the
differential current is 5.5% below its slope at 0.2 V and 12% below at 0.3 V,
where itail/2 tanh(gm v / itail) is 11% and 21% below. The drain limits the
current, which the cell left out: with the gates balanced and one drain swept
down from its operating point, a stage 1 side has lost 4% of its current at
0.5 V and 26% at 0.3 V beyond its gds at tt. The knee is widest at ff_hot
(0.26 V against 0.19 V at tt and 0.17 V at ss_cold), where the drain limit
sets the 1 dB point. And the pairs compress less in a 6 GHz tone than in
their DC transfer, which fits a common source that its capacitance (about
2 pF) holds at the tone's second harmonic, so that the pairs act more nearly
as two common-source devices than as a steered tail. A tanh matched to the
DC transfer at 1 dB therefore stayed 0.8 to 1.0 dB pessimistic at tt and
ss_cold.

**Fix.** The gm cell keeps its tanh, with the steered current isteer fitted to
each stage's DC transfer at the corner, and gains a smooth drain limit
tanh((Vd - vfloor) / vknee). A side whose drain nears the common source loses
that share of its current to the other side, so the tail keeps its whole
current. The steering is raised by what the limit takes back at the
operating drain voltage, and the gds element is lessened by the limit's own
slope there, so the small-signal fit stands as it was. vfloor and
vknee are fitted to a DC sweep of the p drains, gates balanced, down to where
a side has lost 30% of its current. isteer is set so that a sine's
fundamental through the tanh falls half a dB at the same peak gate voltage as
through the DC transfer. Both tone sweeps take 1 dB steps around the 1 dB
points. The model bench prints the model's and the transistors' points and
their difference at tt, ss_cold and ff_hot, and the row on
model.ip1db_error_db holds the difference to 1 dB there. In the run of the
datasheet's compression table the errors are 0.58, 0.73 and 0.40 dB.

## 1. Attempts

The figures of each attempt are given in the table below, as input 1 dB
points in dBm with the model's error against the transistors in dB.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | gm cell of 2b63d54 | -5.44 (2.66) | -7.42 (4.01) | -2.31 (1.25) |
| 1 | isteer by least squares of the DC transfer out to 30% below its slope, with the drain limit | -3.99 (1.23) | -5.15 (1.74) | -4.15 (0.59) |
| 2 | isteer from the 1 dB fall of a sine's fundamental, with the drain limit | -3.56 (0.77) | -4.40 (0.99) | -3.91 (0.38) |
| 3 | isteer at each stage's own gate swing in the model's tone | not run | not run | not run |
| 4 | isteer from the half-dB fall, 1 dB tone steps near the point | -3.28 (0.58) | -4.06 (0.73) | -3.90 (0.40) |

Attempt 1 figures come from the bench's own fit and model sweep run in a
scratch folder on the header and extracted netlist that signoff wrote for the
model bench of 2b63d54, held against a transistor tone sweep with a 2 ns
window there (tt -2.76, ss_cold -3.41, ff_hot -3.56 dBm). Attempt 2 is the
compression bench run named above. Attempt 1's tanh was fitted to the whole
transfer, which saturates harder than a tanh at large inputs, so it
compressed early in a tone. With attempt 2's tanh, the tanh alone (the model
sweep's deck rerun in a scratch folder with vfloor at -5 V) gives -2.55, -4.27
and +0.64 dBm, and the drain limit alone (isteer 100 times larger, attempt 1's
fit) gives +0.30 dBm at tt.

Attempt 3 was stopped at its analysis. The model tone of attempt 2, rerun in a
scratch folder with the gates saved, puts the stages' differential gate peaks
at its own 1 dB point at 0.30, 0.28 and 0.27 V at tt and 0.27, 0.26 and
0.25 V at ss_cold, where the DC transfers' fundamentals are 0.84 to 0.66 dB
and 1.00 to 0.86 dB down. A tanh matched there is within 0.1 dB of
attempt 2's at ss_cold, so it cannot take the error below 0.9 dB.

Attempt 4 is the run of the datasheet's compression table (`signoff sim
signoff/taper_amp.toml model --corner tt,ss_cold,ff_hot --samples 0` on
0e91c64, extracted core), with the transistors at -2.71, -3.33 and
-3.50 dBm. The half-dB match alone, on attempt 2's fit and model sweep in a
scratch folder, gives -3.37 dBm at tt and -4.08 dBm at ss_cold. A
working-tree run before 3f27c4d with nine transistor levels from -6 to 0 dBm
gave errors of 0.58, 0.71 and 0.32 dB, and the same run on 3f27c4d 0.57,
0.73 and 0.31 dB. On 3f27c4d the limit still lowered the cell's small-signal
gm by the share 2 tanh((vdrain - vfloor) / vknee) - 1, 0.1% at tt and 1.6% at
ff_hot, where the model's Sdd21 fell 0.11 dB below that of the gm cell of
5887e6b. 0e91c64 raises the steering by that share, which brings the Sdd21
back within 0.01 dB and moves the ff_hot point from -3.81 to -3.90 dBm.
On 0e91c64 the model row reads 0.34, 0.37 and 0.36 dB at tt, ss_cold and
ff_hot and 0.41 and 0.35 dB at ss_hot and ff_cold (`signoff sim
signoff/taper_amp.toml model --corner ss_hot,ff_cold --samples 0`), and the
stretch row's model point is -1.55 dBm at ss_hot and -4.08 dBm at ff_cold, so
both stay met at the five corners. The 1 dB steps move
the transistors' points 0.07 to 0.09 dB up against the 2 dB steps of
attempt 2, as they do for a tanh of known point (0.09 dB low in 2 dB steps,
within 0.01 dB in 1 dB steps, tests/test_compression.py). The margin at
ss_cold is thus about twice the sweep's scatter of about 0.1 dB between
windows and solvers. The half-dB match is chosen against these three
corners' tone sweeps, and the row holds it there at every run.

## 2. Run time

The compression bench repeated the model bench's whole fit, about 5 minutes a
corner, before its tone sweep. Its check now runs inside the model bench,
whose fit runs once a corner. The stages share no DC path that a gate
steering or a drain moves (the three stages' steering currents of the
combined sweep equal those of separate sweeps to eight digits at tt), so one
gate sweep and one drain sweep take all three stages, where six sweeps each
solved an operating point and a whole sweep of the core for one stage. The
gate sweep ends at 0.64 V, past the deepest 1 dB peak (0.47 V at ff_hot),
and the drain sweep steps by 30 mV, which keeps five points in the 0.06 V
span of the drain slope fit. With the 1 dB match of attempt 2, the fitted
isteer moves by 0.03% and vfloor and vknee by at most 1.6 mV at tt against
the separate sweeps. The model bench's time at tt, from its run
folder's file times, is given in the table below.

| Step | Before, f034207 (s) | After, 0e91c64 (s) |
|---|---|---|
| transistor amplifier, operating point and Sdd21 | 16 | 17 |
| block .ac, twelve runs | 148 | 112 |
| block DC sweeps | 55 | 12 |
| model Sdd21 and tone sweep | 27 | 26 |
| transistor tone sweep, seven levels (tt, ss_cold and ff_hot only) | none | 142 |
| whole bench | 246 | 309 |

Both runs are `signoff sim signoff/taper_amp.toml model --corner tt
--samples 0`, each alone among this project's runs while other simulations
shared the cores, which moves the .ac runs, whose work is unchanged, by about
a quarter. At ss_hot and ff_cold the bench ends after the model's tone
sweep, about 170 s. Estimated from these times, the model bench at five
corners, the compression bench (about 8.5 minutes a corner at three corners)
and the model fault (the model bench rerun at all five corners) came to about
66 CPU minutes a sign-off, where the model bench now comes to about 21 and
the model fault's own test, which runs the fitted gm-cell amplifier, to
about 2 s. No `signoff run` has been timed with the change. The twelve .ac runs spend most of
their time ordering the matrix and solving the operating point again. A
12-port `sp` of the block in their place did not finish in 5 minutes in a
scratch run, and with ports on only nine or ten of the pins one frequency
took 7.5 s and 27 s, so the .ac runs stay.
