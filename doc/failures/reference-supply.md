# Reference current that follows the supply (open)

**Seen.** The constant-gm reference gives 272, 305 and 333 uA at 1.08, 1.2 and
1.32 V at tt (schematic, review of the changed plan), which takes about 0.5 dB
of the spread of Sdd21 at 6 GHz. The extracted drop at 6 GHz is 1.99 dB against
at most 2 dB, short of the 0.3 dB margin that the review of the changed plan
asked for.

**Cause.** The K device of the beta multiplier (xref2, eight two-finger copies
of the pair device at L = 0.13 um) has its drain on the PMOS diode, pb, which
sits one PMOS Vgs below vdd, so its Vds moves one for one with the supply. At
1.08 V its Vds is only 0.23 to 0.30 V (pb 0.42 to 0.48 V, source 0.14 to 0.19 V
over the corners). With its drain held at 0.6 V by an ideal source and the
drain current copied into nb by an ideal mirror, the reference gives 327.6 uA
at all three supplies (the deck of the attempts below).

**Attempts.** Each was run on the reference alone (cells/ta_bias.spice with
diode-connected NMOS loads on bias and igcm, a dc sweep of vdd from 1.0 to 1.4
V at tt, 27 C, kit models and rppd typical, the current taken as the source
voltage over the nominal 600 ohm), against the drawn reference's change of
15.8% (283.9, 310.2 and 333.0 uA at 1.08, 1.2 and 1.32 V). None was built into
the core. The results are given in the table below.

| Attempt | Reference at 1.08, 1.2, 1.32 V (uA) | Change over the supply range |
|---|---|---|
| PMOS mirror at L = 1 um, W doubled | 290.8, 315.2, 336.3 | 14.4% |
| PMOS mirror at L = 2 um, W four times | 287.7, 311.3, 331.8 | 14.2% |
| PMOS mirror twice as wide (lower Vgs, pb 80 mV higher) | 300.6, 326.0, 348.4 | 14.7% |
| ideal 1:1 mirror in place of the PMOS pair | 298.2, 318.6, 336.9 | 12.1% |
| both NMOS at L = 0.26 um, W doubled | 257.7, 276.5, 293.3 | 12.9% |
| NMOS cascode on xref2, gate from a 37 uA diode at 0.93 to 1.04 V | 269.2, 293.1, 312.0 | 14.6% |

The cascode does not fit at 1.08 V: pb leaves 0.27 V for the cascode and xref2
together above the source, so the cascode sits in triode, 0.02 to 0.14 V across
it, and the change is 10 to 19% at ss at -40 and 125 C and at ff at -40 C. A 64
um cascode with its diode at L = 4 um did no better (15.8% at tt). The length
of the NMOS is held by the reference's purpose, a copy of the pair device at
the pairs' density, so that gm rs tracks the pairs.

**State.** Open, listed in signoff/pending as review_reference_supply. A
reference whose K device sees a supply-independent drain voltage within 1.08 V,
such as a low-voltage regulated drain or a supply taken from a regulated node,
is not built yet.
