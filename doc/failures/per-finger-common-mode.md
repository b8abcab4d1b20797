# Common-mode mu below 1 once the pairs are written per finger

**Seen.** With each 20 um pair unit written as ten w = 2 um, ng = 1 fingers, as
the extracted core is simulated, common-mode mu fell to 0.81 to 0.88 between
14 and 15 GHz at all five corners, S11 rose to -9.9 dB at ff_cold and ripple to
1.40 dB at ff_hot (`signoff sim signoff/taper_amp.toml sparam`, schematic, old
tails of 144 um / 0.3 um).

**Cause.** Per finger, each unit carries about a third more gate capacitance,
which lowers the common-mode cutoff of the gate line to about 14 GHz. There
stage 1 has common-mode gain, because its tails sit below Vdsat and their
channel charge loads the common source with about 2 pF. Replacing the stage 1
tail by an ideal current source in an edited deck lifted common-mode mu to 1.11,
and adding 10 pF on the common sources lowered it, which pins the fault on the
tail's impedance.

**Fix.** Tails of 100 um / 0.13 um (was 144 um / 0.3 um), which carry less
channel charge, and the gate line sections scaled by 0.96 to re-centre the
band. Common-mode mu is 1.0003 to 1.0005 over the sweep and at least 1.07 above
0.5 GHz at every corner (same bench, schematic).
