# Model compression not the transistors'

**Seen.** A 6 GHz tone stepped up to 0 dBm available on the extracted
amplifier compresses 1 dB at -2.79 dBm at tt, -3.42 dBm at ss_cold and
-3.53 dBm at ff_hot (`signoff sim signoff/taper_amp.toml compression --corner
tt,ss_cold,ff_hot --samples 0`, extracted core, transistors). The gm cell of
2b63d54, which steers its tail current by itail/2 tanh(gm v / itail) and has
nothing that depends on the drain voltage, put the point at -5.44, -7.42 and
-2.31 dBm (`signoff sim signoff/taper_amp.toml model --corner
tt,ss_cold,ff_hot --samples 0` on 2b63d54, extracted core): 2.7 and 4.0 dB
pessimistic at tt and ss_cold, and 1.2 dB optimistic at ff_hot. At 0 dBm at tt
the stage 1 drain swings from 0.51 to 1.28 V while its common source sits
near 0.26 V (a 4 ns tone run of the extracted amplifier in a scratch deck).

**Cause.** Two things, one a corner each. The pairs are more linear than a
tanh scaled by gm and the tail current: in a DC sweep of the stage 1 block at
tt the differential current is 5.5% below its slope at 0.2 V and 12% below at
0.3 V, where itail/2 tanh(gm v / itail) is 11% and 21% below. And the drain
limits the current, which the cell left out: with the gates balanced and one
drain swept down from its operating point, a stage 1 side has lost 4% of its
current at 0.5 V and 26% at 0.3 V beyond its gds at tt. The knee is widest at
ff_hot (0.26 V against 0.19 V at tt and 0.17 V at ss_cold), where the
drain limit sets the 1 dB point.

**Fix.** The gm cell keeps its tanh, with the steered current isteer fitted to
each stage's DC transfer at the corner, and gains a smooth drain limit
tanh((Vd - vfloor) / vknee). A side whose drain nears the common source loses
that share of its current to the other side, so the tail keeps its whole
current, and the gds element is lessened by the limit's own slope at the
operating drain voltage, so the small-signal fit stands as it was. vfloor and
vknee are fitted to a DC sweep of one drain of each stage, gates balanced,
down to where a side has lost 30% of its current. The compression bench
holds the model's point against the transistors' at tt, ss_cold and ff_hot,
where it now reads -3.56, -4.40 and -3.91 dBm against -2.79, -3.42 and -3.53
dBm, errors of 0.77, 0.99 and 0.38 dB against the 1 dB row (same run). The
row is met at ss_cold by 0.013 dB, which is within the tone sweep's own
scatter of about 0.1 dB (the level gains move 0.02 to 0.04 dB between runs
with other windows and solvers), so it may read above 1 dB on another run.

## Attempts

The figures of each attempt are given in the table below, as input 1 dB
points in dBm with the model's error against the transistors.

| Attempt | Change | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 0 | gm cell of 2b63d54 | -5.44 (2.66) | -7.42 (4.01) | -2.31 (1.25) |
| 1 | isteer by least squares of the DC transfer out to 30% below its slope, with the drain limit | -3.99 (1.23) | -5.15 (1.74) | -4.15 (0.59) |
| 2 | isteer so that a sine's fundamental falls 1 dB at the same peak gate voltage as through the DC transfer, with the drain limit | -3.56 (0.77) | -4.40 (0.99) | -3.91 (0.38) |

Attempt 1 figures come from the bench's own fit and model sweep run in a
scratch folder on the header and extracted netlist that signoff wrote for the
model bench of 2b63d54, held against a transistor tone sweep with a 2 ns
window there (tt -2.76, ss_cold -3.41, ff_hot -3.56 dBm). Attempt 2 is the
compression bench run named above. Attempt 1's tanh was fitted to the
whole transfer, which saturates harder than a tanh at large inputs, so it
compressed early in a tone. With attempt 2's tanh, the tanh alone (the
model sweep's deck rerun in a scratch folder with vfloor at -5 V) gives
-2.55, -4.27 and +0.64 dBm, and the drain limit alone (isteer 100 times
larger, attempt 1's fit) gives +0.30 dBm at tt. The transistors are thus more linear at
ss_cold than their DC transfer says, which fits a common source that its
capacitance (about 2 pF) holds at the tone's second harmonic, so that the
pairs act more nearly as two common-source devices than as a steered tail.
