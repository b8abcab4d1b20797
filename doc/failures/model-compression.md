# Model compression not the transistors' (open)

**Seen.** A 6 GHz tone stepped up to 0 dBm available on the extracted
amplifier compresses 1 dB at -2.79, -3.42 and -3.53 dBm at tt, ss_cold and
ff_hot, while the gm cell puts the point at -5.44, -7.42 and -2.31 dBm
(`signoff sim signoff/taper_amp.toml model --corner tt,ss_cold,ff_hot` and a
compression bench of the same corners, extracted core). The model is 2.7 and
4.0 dB pessimistic at tt and ss_cold and 1.2 dB optimistic at ff_hot.

**Cause.** The pairs are more linear than a tanh scaled by gm and the tail
current alone (5.5% below their slope at 0.2 V in a DC sweep of stage 1 at
tt, against 11% for the tanh), and the drain voltage limits the current,
which the cell leaves out. At ff_hot the drain limit sets the 1 dB point.

**Attempts.** A gm cell with its tanh scale fitted to each stage's DC
transfer and a smooth drain limit fitted to a DC sweep of one drain gave
errors of 1.23, 1.74 and 0.59 dB with a least-squares scale, and 0.77, 0.99
and 0.38 dB with the scale fitted to a sine's fundamental, against the 1 dB
row. The ss_cold figure meets it by 0.013 dB, inside the tone sweep's own
scatter of about 0.1 dB between windows and solvers.

**Fix.** Not built. The cell and its compression bench are not in the
product until the ss_cold error has margin over that scatter. The item is
listed in signoff/pending.
