# Tail and feed margins below 50 mV (open)

**Seen.** The bias bench gives Vds less the model's Vdsat of -228 to -48 mV for
the tails over the five corners, and -112 to +120 mV for the replica feed PMOS,
which is short at every corner but ff_cold (run `signoff run
signoff/taper_amp.toml`, schematic). The stage 1 pair keeps 400 to 600 mV.

**Cause.** The PSP model's saturation voltage stays between 0.18 and 0.30 V for
these devices even in weak inversion, while the stack leaves the tails 0.12 to
0.24 V and the feed 0.17 to 0.30 V. The tails are meant to work below
saturation, since the mirror input copy gives them its own drain voltage and
the ratio stays within 3%. The feed PMOS leaves saturation at 1.08 V and still
delivers 0.8 to 1.0 mA to the replica.

**Fix.** None yet. Both rows stay listed. A lower pair density would lower
vgcm and give both devices room, at the cost of wider pairs and new line
sections.
