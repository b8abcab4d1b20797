# Tail and feed margins below 50 mV (open)

**Seen.** The bias bench gives Vds less the model's Vdsat of -228 to -48 mV for
the tails over the five corners in the first cut, and -112 to +120 mV for the
replica feed PMOS, which is short at every corner but ff_cold (run `signoff
run signoff/taper_amp.toml`, schematic). The stage 1 pair keeps 400 to 600 mV.

**Cause.** The PSP model's saturation voltage stays between 0.18 and 0.30 V for
these devices even in weak inversion. At 1.08 V the gate common mode vgcm sits
0.12 to 0.2 V under vdd, and vgcm less the pair's Vgs (0.76 V at ss_hot)
leaves about 0.3 V for the tail, which is less than one Vdsat. The feed PMOS
then has only vdd less vgcm across it.

**Attempts.** Three, each with the bias bench at all five corners on the
schematic (`signoff run signoff/taper_amp_bias.toml` for the last).

| Attempt | Change | Tail margin at ss_hot | Feed margin at ss_hot |
|---|---|---|---|
| 1 | first cut, tails at the pairs' density, K = 4, rz 147 ohm | -228 mV | -112 mV |
| 2 | tails 144 um / 0.13 um, rz 277 ohm for a higher vgcm | -69 mV | -168 mV |
| 3 | tails 100 um / 0.13 um, K = 8, rz 277 ohm (built) | -116 mV | -194 mV |

A wider feed PMOS (96 um at L = 0.25 um, then 192 um at L = 0.5 um) on top of
attempt 3 left the feed margin at -117 to -132 mV. Attempt 3 is kept because
it holds the common mode with vss inductance and the slow, hot gain.

**Fix.** None within the present stack. Both rows stay open with these
records. The tails still hold their ratio within 1.5% through the mirror
input copy, and the feed still delivers 0.7 to 1.6 mA.
