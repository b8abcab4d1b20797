# Drawn core carrying two to thirty times the kit's DC current limit (fixed, common-mode rows open)

**Seen.** The drawn core of 2b63d54 passed DRC and LVS while its bias metal
carried far more than the average DC limits of the kit's technology LEF
(Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, Via1 to Via4 0.4 mA a cut). At
the ff_hot currents of the bias bench on the schematic (`signoff sim
signoff/taper_amp_bias.toml bias --corner ff_hot --schematic --samples 0`:
stage 1 tail 36.81 mA, reference 459 uA, replica feed 1.595 mA) the worst
segments of the old drawing used their limit as the table below gives.

| Segment | Drawn | Current (mA) | Use (%) |
| --- | --- | ---: | ---: |
| vss rail at the pin, Metal1 | 2.0 um | 67.6 | 3380 |
| Stage 1 swap neck, Metal5 | 0.5 um | 9.2 | 920 |
| Tail finger stripe, Metal1 | 0.16 um | 0.92 | 575 |
| Stage 1 swap neck, Via4 | 5 cuts | 9.2 | 460 |
| Stage 1 drain track, Metal4 | 2.5 um | 18.4 | 368 |
| Stage 1 source bus, Metal3 | 3.3 um | 23.0 | 348 |
| Stage 1 trunk, Metal5 | 6.0 um | 36.8 | 307 |
| Pair unit bar, Metal3 | 0.4 um | 2.30 | 288 |
| vdd rail, Metal1 | 2.0 um | 4.81 | 240 |
| Tail feed track, Metal4 | 0.8 um | 2.30 | 144 |

These are read from the old layout script's dimensions, not from a table it
wrote; it had none.

**Cause.** The buses were sized for capacitance and DRC alone, and neither DRC
nor LVS carries a current rule, so nothing in the build saw the current.

**Fix.** layout/ta_core.py draws the high-current paths on TopMetal1 (the vss
line under the tails, the source buses, the drain tracks, the collectors and
the stage 3 trunk) and on TopMetal2 where they cross (the stage 1 and 2
trunks and the swap bridges of the drain tracks). Pair units have wide
Metal3 bars that split each stripe between them, with two cuts a stripe,
and Metal4 where Metal3 alone falls short of the bar's current. The tails
have four bands, sources and drains in turn, with Metal2 under a stripe's own
bands and Metal1 at 0.26 um where the kit's 0.16 um stripe falls short of its
current (attempts 1, 2 and 4 below give the details). Each drawn segment is
recorded with its width or cut count as drawn, and `make layout` fails and
names any segment short of its ff_hot current. The table of 680 segments is generated into the
document 'Current density of the drawn core'; the highest use is 93% (the
pair unit stripes, Metal1 at 0.28 um). DRC, LVS and
extraction pass (`signoff run signoff/ta_core.toml`).

**Common-mode rows.** The rewired core of e6d0f20 adds wiring capacitance,
most of it on the common sources, and the common-mode rows that were met
before fell: common-mode mu with an ideal vss 0.934 (tt), 0.968 (ss_cold)
and 0.831 (ff_cold) against 1.0004 before, and at the slow, hot crossing
with bcs passives common-mode mu with the vss return 0.850. The 6 GHz drop
from tt to ss_hot grew from 1.989 to 2.006 dB against 2. Two drawing changes
have since taken part of the capacitance back without giving back any
current density (`make layout` passes its check, highest use 93%), and a
third (attempt 4) more. The table below gives the extracted wiring
capacitance of the common sources (fF, `signoff run signoff/ta_core.toml`,
capacitance only, summed by net pair).

| Net pair | 2b63d54 | e6d0f20 | Tail stripes | Pair bars | Four bands |
| --- | ---: | ---: | ---: | ---: | ---: |
| s1 to vss | 76 | 204.2 | 153.2 | 152.7 | 136.3 |
| s1 to each stage 1 drain | 28 | 44.3 | 44.3 | 35.5 | 35.5 |
| s1, all | 196 | 356.1 | 305.2 | 287.3 | 270.1 |
| s2 to vss | | 104.4 | 78.8 | 78.6 | 69.9 |
| s2 to each stage 2 drain | | 22.1 | 22.1 | 17.8 | 17.8 |
| s3 to vss | | 56.8 | 43.9 | 43.8 | 39.2 |
| s3 to each stage 3 drain | | 11.2 | 11.2 | 9.0 | 9.0 |

Four attempts are recorded, with these figures on the extracted core.

1. Tail stripes (a0ca302). Each tail stripe carries Metal2 only under its
   own band and as far into the other band as its current needs, with
   Metal1 alone over the last 1.27 um at its far end. Each band has Metal3
   only as a pad on its own stripes, the drain band is Metal4 and Metal5 and
   the source band Metal5 over Metal4 pads. Common-mode mu with an ideal vss
   rose to 0.991 (tt), 1.0006 (ss_cold) and 0.909 (ff_cold), and at the
   crossing with the vss return to 0.895. The 6 GHz drop stayed at 2.006 dB.
2. Pair bars (0fce471). The source and drain bars of each pair unit carry
   Metal4 only where Metal3 alone falls short of their current, the source
   bar's below and the drain bar's above the middle stripes, so that the two
   run side by side on Metal3 alone. Common-mode mu with an ideal vss is met
   at tt (1.0005), ss_cold, ss_hot and ff_hot, and is 0.930 at ff_cold, and at
   the crossing with the vss return 0.932. The 6 GHz drop is 1.9996 dB.
3. Dampers (not built). In edited copies of the generated decks of the pair
   bars' drawing, the three common-mode dampers were retuned. Scaling all
   three lengths by 0.6 and 1.4 gave 0.990 and 0.968 at tt, 0.901 and 0.891
   at ff_cold and 0.822 and 0.900 at the crossing (decks of attempt 1). A
   shorter stage 1 damper with longer stage 2 and 3 dampers (0.40, 2.60 and
   5.00 um against 0.80, 1.84 and 3.90 um) gave the best pair, 0.9325 at
   ff_cold and 0.966 at the crossing. The ideal-vss resonance near 18 GHz at
   ff_cold lies above the dampers' reach, so no length holds both rows.
   Damped padding pairs at the drain line's ends or the gate line's ends,
   tried in edited ff_cold decks of the same drawing, reach 0.96 at most.
4. Four bands (c571e02). Each tail has four bands, from the vss line up
   sources, drains, sources, drains, at 0 to 20%, 20 to 38%, 58 to 75% and
   81 to 100% of the finger. A stripe carries Metal2 only under its own two
   bands, so no Metal2 runs beside the other net's. The lower drain band is
   a Metal3 and Metal4 strap over each drain stripe up to the upper drain
   band, which is Metal3 to Metal5 across the device; both source bands are
   Metal5 across the device over Metal3 and Metal4 pads, and the vss line
   on TopMetal1 reaches up over the upper source band. Metal1 is 0.26 um
   wide only under a stripe's own bands and where it carries more alone
   than the kit's 0.16 um stripe takes at 90% of its limit; elsewhere the
   kit's stripe stays as drawn. The highest use in the tails is 90% (Metal1
   at the kit's width), the core's 93% as before. Common-mode mu with an
   ideal vss is 0.961 at ff_cold (met at the other four corners, 1.0005 at
   tt), and at the crossing with the vss return 0.948. The 6 GHz drop is
   1.9996 dB (8.3949 dB at tt, 6.3953 dB at ss_hot), the rise to ff_cold
   1.283 dB. The noise figure at 6 GHz is 3.04 to 5.04 dB at the five
   corners.

   The extraction puts almost all of each common source's capacitance to
   vss on the substrate node, which is vss. Clipped to the tail row below
   the substrate tie, one 100 um tail of the two-band drawing held 28.3 fF
   and of this one 25.7 fF, of which the Metal1 stripes side by side are
   about 12 fF and the drain straps beside the upper source band's Metal3
   and Metal4 pads about 6 fF (the kit's sidewall coefficients); the stage 1
   risers and collector, between the tail row and 10 um below the pair
   rows, add 13.8 fF to s1. Of s1 to each stage 1
   drain, about 3 of the 4.4 fF a pair unit are the PCell's own Metal1
   stripes, 0.28 um wide and 0.24 um apart, and about 1 fF the two bars side
   by side.

The same edited decks show which capacitance sets the rows. With the
source-to-vss wiring of the pair bars' drawing scaled by 0.75 (s1 to vss
about 115 fF), common-mode mu is 0.996 at ff_cold and 0.967 at the crossing.
Scaling the source-to-drain wiring by 0.7 gives 0.958 and 0.971. Both
together are needed.

On the pair bars' drawing the other rows stay met. The noise figure at 6 GHz
is 3.04 to 5.04 dB at the five corners (`signoff sim signoff/taper_amp.toml
noise --samples 0`), Scd21 at 6 GHz is at most -44.7 dB over 30 samples at tt
(`signoff sim signoff/taper_amp.toml sparam --corner tt --samples 30`), where
common-mode mu holds 1.00045, and the model's Sdd21 error is 0.34 dB at tt
(`signoff sim signoff/taper_amp.toml model --corner tt --samples 0`). The figures of attempts 1 and 2 come from `signoff sim
signoff/taper_amp.toml sparam sparam_vss --samples 0 --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` and `signoff sim
signoff/taper_amp_crossing.toml sparam sparam_vss --samples 0` on the
extracted core.

**Open.** Common-mode mu with an ideal vss at ff_cold (0.961) and with the
vss return at the slow, hot crossing (0.948) stay below 1 on the four-band
drawing, and the 6 GHz drop is met with no margin (1.9996 dB). Edited copies
of its generated decks (the ff_cold sparam deck of `signoff sim
signoff/taper_amp.toml sparam sparam_vss --samples 0 --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot` and the crossing's sparam_vss deck of
`signoff sim signoff/taper_amp_crossing.toml sparam sparam_vss --samples
0`, each common source's wiring capacitance scaled, ngspice and
benches/sparam_post.py rerun) give these figures.

| Source to vss | Source to its drains | mu_cm at ff_cold | mu_cm_vss at the crossing |
| ---: | ---: | ---: | ---: |
| 1.0 | 1.0 | 0.9613 | 0.9480 |
| 0.8 | 1.0 | 1.0004 | 0.9735 |
| 0.6 | 1.0 | 1.0004 | 0.9992 |
| 0.8 | 0.7 | 1.0004 | 1.0004 |

So s1 to vss near 109 fF meets the ff_cold row, and the crossing needs that
and s1 to each drain near 25 fF, or s1 to vss below about 80 fF alone (0.6 gives 0.9992). What is left
in the tails is mostly the Metal1 stripes side by side, which are the kit's
own below 0.16 um of width, and what is left of s1 to the drains is mostly
the pair units' PCell stripes; the bars side by side are about 8 fF a side.
Neither is within reach of a drawing change to the wiring alone as far as
these attempts go. Still to try: the drain straps of the tails crossing the
upper source band on Metal2 instead of Metal3 and Metal4 (about 3 fF a tail),
a tail finger shorter than 5 um so that the bands are fewer stripe lengths
apart, and the collectors and trunk of stage 1 moved off the substrate.
