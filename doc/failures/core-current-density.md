# Drawn core carrying two to thirty times the kit's DC current limit (fixed)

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
bands, Metal1 at 0.26 um where the kit's 0.16 um stripe falls short of its
current and a Metal3 strap from the lower drain band to the upper one
(attempts 1, 2, 4 and 6 below give the details). Each drawn segment is
recorded with its width or cut count as drawn, and `make layout` fails and
names any segment short of its ff_hot current. The table of 672 segments is
generated into the document 'Current density of the drawn core'; the highest
use is 98% (the tails' drain straps, Metal3 at 0.28 um). DRC, LVS and
extraction pass (`signoff run signoff/ta_core.toml`). The common-mode rows
that the added wiring broke are met again: the slow, hot crossing's with the
vss return with retuned drain-line dampers (attempt 7), and common-mode mu
with an ideal vss at ff_cold with the stage 2 tails beside the mirror input
and the collectors further apart (attempt 8).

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

| Net pair | 2b63d54 | e6d0f20 | Tail stripes | Pair bars | Four bands | Metal3 straps |
| --- | ---: | ---: | ---: | ---: | ---: | ---: |
| s1 to vss | 76 | 204.2 | 153.2 | 152.7 | 136.3 | 120.9 |
| s1 to each stage 1 drain | 28 | 44.3 | 44.3 | 35.5 | 35.5 | 35.5 |
| s1, all | 196 | 356.1 | 305.2 | 287.3 | 270.1 | 254.2 |
| s2 to vss | | 104.4 | 78.8 | 78.6 | 69.9 | 62.3 |
| s2 to each stage 2 drain | | 22.1 | 22.1 | 17.8 | 17.8 | 17.8 |
| s3 to vss | | 56.8 | 43.9 | 43.8 | 39.2 | 35.3 |
| s3 to each stage 3 drain | | 11.2 | 11.2 | 9.0 | 9.0 | 8.8 to 9.0 |

Eight attempts are recorded, with these figures on the extracted core.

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

**Edited decks of the four-band drawing.** Edited copies of its generated
decks (the ff_cold sparam deck of `signoff sim signoff/taper_amp.toml sparam
sparam_vss --samples 0 --corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and the
crossing's sparam_vss deck of `signoff sim signoff/taper_amp_crossing.toml
sparam sparam_vss --samples 0`, the extracted capacitances or the cells
edited, ngspice and benches/sparam_post.py rerun) give the figures below.
The first four lines are the figures recorded before, with each common
source's wiring scaled; the others scale one net at a time.

| Change | mu_cm at ff_cold | mu_cm_vss at the crossing |
| --- | ---: | ---: |
| None | 0.9613 | 0.9480 |
| Source to vss 0.8 | 1.0004 | 0.9735 |
| Source to vss 0.6 | 1.0004 | 0.9992 |
| Source to vss 0.8, to the drains 0.7 | 1.0004 | 1.0004 |
| s1 to vss 0.8 | 0.982 | 0.972 |
| s1 to vss 0.6 | | 0.996 |
| s1 to the stage 1 drains 0.7 | 0.962 | 0.957 |
| s2 to vss 0.5 | 1.0004 | |
| s2 to vss 0.7 | 0.985 | |
| s2 to vss 0.85 | 0.973 | |
| s3 to vss 0.5 | 0.977 | |
| s2 and s3 to vss 0.5 | 1.0004 | 0.950 |

So the dip near 18 GHz at ff_cold is stage 2's common source and the dip
near 13 GHz at the crossing stage 1's, and each needs about half of its
wiring to vss taken away or more, more than the drawing changes still open
could take. A source follower's input conductance goes negative with the
capacitance on its source, so a loss at the source that adds no capacitance
to it was sought. Each tail's Cgd couples its common source to the tail gate, which
the 5 pF decoupling MIM holds still. With a resistor in series with that MIM
the coupling becomes a loss from a few GHz up:

| Tail gate decoupling | mu_cm at ff_cold | mu_cm_vss at the crossing |
| --- | ---: | ---: |
| 5 pF alone | 0.961 | 0.948 |
| 5 ohm in series | | 0.957 |
| 10 ohm in series | 1.0004 | 0.959 |
| 15 ohm in series | | 0.959 |
| 30 ohm in series | 1.0004 | 0.949 |
| 100 ohm in series | | 0.938 |

With 10 ohm in series, the drain-line dampers were retuned for the crossing
(stage 1, 2 and 3 lengths in um; 0.80, 1.84 and 3.90 before): 0.40, 2.60 and
5.00 gave 0.996 at the crossing, 0.50, 2.60 and 5.00 0.996, 0.30, 2.60 and
5.00 0.994, 0.50, 2.40 and 5.00 0.993, 0.50, 2.60 and 6.00 0.989, and 0.50,
2.60 and 4.00 0.986. With 0.50, 2.60 and 5.00 um, common-mode mu holds at
the five corners with an ideal vss and with the vss return (1.0004 to
1.0006, at ff_cold 1.0097 at 18.8 GHz), Sdd21 at 6 GHz is unchanged (8.3949
dB at tt, 6.3953 dB at ss_hot), and the crossing rises to 1.0004 once all
three common sources' wiring to vss is scaled by 0.95, or s1's alone by 0.91.

These were tried in the same decks and not built: the drain-line dampers
alone at ff_cold (stage 2 at 1.0 or 3.0 um 0.941 and 0.945, stage 3 at 2.0 um
0.956), a resistor of 5 or 15 ohm in series with the vgcm decoupling (0.949
and 0.923 at ff_cold, 0.855 at the crossing with 5 ohm), the vdd decoupling
damper at 2.5, 8 and 16 ohm against 4 ohm with the tail gate damper (0.993,
0.991 and 0.984 at the crossing against 0.996), and a pair of capacitors from the stage 3 gates to a 100 ohm
damper (15 fF: 0.983 at ff_cold; 25 fF: 0.996, which also takes 0.1 dB
from Sdd21 at 6 GHz; a damper of 60 or 200 ohm changes little, so it acts
mostly as gate capacitance).

5. Tail gate damper (not committed alone). The tail gate decoupling MIM's
   bottom plate returns to the tail vss rail through an rppd of 20 by
   0.5 um (10 ohm) drawn under the plate, with its upper head stacked to
   the plate's Metal5, and the drain-line dampers are 0.50, 2.60 and
   5.00 um long (53, 203 and 375 ohm with wcs rppd at 27 C). On the
   four-band drawing, DRC, LVS and extraction pass (`signoff run
   signoff/ta_core.toml`), common-mode mu with an ideal vss is met at
   ff_cold (1.0004; `signoff sim signoff/taper_amp.toml sparam --corner
   ff_cold --samples 0`), and at the crossing with the vss return it is
   0.9958 (`signoff sim signoff/taper_amp_crossing.toml sparam sparam_vss
   --samples 0`).
6. Metal3 straps (37775c7). With attempt 5, each tail's drain strap from the
   lower drain band to the upper one is Metal3 alone, 0.28 um wide, in place
   of Metal3 and Metal4 at 0.26 um, so that no Metal4 runs beside the upper
   source band's pads. The strap carries 0.55 mA at ff_hot against 0.56 mA,
   98%, the core's highest use (`make layout`). s1 to vss falls from 136.3 to
   120.9 fF, s2 from 69.9 to 62.3 and s3 from 39.2 to 35.3 fF (table above).
   DRC, LVS and extraction pass. Common-mode mu with an ideal vss is 1.0004
   to 1.0006 at the five corners (1.0395 above 0.5 GHz at ff_cold) and with
   0.3 nH in vss 1.0004 to 1.0006 (`signoff sim signoff/taper_amp.toml sparam
   sparam_vss --samples 0`), and at the crossing with the vss return 1.0004
   (1.0113 above 0.5 GHz; `signoff sim signoff/taper_amp_crossing.toml
   sparam sparam_vss --samples 0`). Sdd21 at 6 GHz is 8.3949 dB at tt,
   6.3953 dB at ss_hot and 9.6782 dB at ff_cold, a drop of 1.9996 dB and a
   rise of 1.283 dB, as before, and the other rows of those benches are as
   before. But the common-mode output after an input pulse, whose largest
   peak after the main lobe is at most 0.3 of it, rings to 0.412 at ff_cold
   (`signoff sim signoff/taper_amp.toml cm_pulse --corner ff_cold --samples
   0`), against 0.294 on the four-band drawing in an edited deck. The
   damped decoupling lets the tail gates follow the sources, which is what
   the MIM is there to stop, so the tail gate damper was taken out again
   (table below). The other figures run on it: the noise figure at 6 GHz
   3.04 to 5.04 dB at the five corners, Scd21 at 6 GHz at most -44.5 dB
   over 30 samples at tt (`signoff sim signoff/taper_amp.toml sparam
   --corner tt --samples 30`), the model's Sdd21 error 0.335 dB at tt
   (`signoff sim signoff/taper_amp.toml model --corner tt --samples 0`), and
   at tt the tail current after the supply ramp within 0.0002% and turn-on
   after 48.9 ns (`signoff sim signoff/taper_amp.toml startup_enable
   --corner tt --samples 0`).
7. Metal3 straps without the tail gate damper (ddc698a). The tail gate decoupling
   MIM is on vss again as in attempt 4, the tails keep attempt 6's Metal3
   straps, and the drain-line dampers are 0.50, 2.80 and 5.50 um long
   (53, 218 and 411 ohm with wcs rppd at 27 C), retuned in edited decks
   for the crossing without the tail gate damper (table below). DRC, LVS
   and extraction pass, and the capacitances are those of attempt 6.
   Common-mode mu with an ideal vss is 1.0004 to 1.0006 at tt, ss_cold,
   ss_hot and ff_hot and 0.983 at ff_cold near 18.8 GHz; with 0.3 nH in
   vss it is 1.0004 to 1.0006 at the five corners (`signoff sim
   signoff/taper_amp.toml sparam sparam_vss --samples 0`). Sdd21 at 6 GHz
   is 8.3949 dB at tt, 6.3953 dB at ss_hot and 9.6782 dB at ff_cold, a drop
   of 1.9996 dB and a rise of 1.283 dB, and Scd21 at 6 GHz is -57.98 to
   -57.25 dB at the five corners. At the crossing, common-mode mu with the
   vss return is 1.0004 (1.0035 above 0.5 GHz) and the lowest Sdd21 at 2 GHz
   of 30 samples 6.44 dB (`signoff sim signoff/taper_amp_crossing.toml
   sparam sparam_vss`). The common-mode pulse ring at ff_cold is 0.283
   (`signoff sim signoff/taper_amp.toml cm_pulse --corner ff_cold --samples
   0`), and the noise figure at 6 GHz 3.04 to 5.04 dB at the five corners
   (`signoff sim signoff/taper_amp.toml noise --samples 0`), as before;
   the model's Sdd21 error is 0.336 dB at tt. Scd21 over 30 samples and
   the transients other than cm_pulse were not run on it.

On attempt 6's extracted core, edited copies of the ff_cold sparam and
cm_pulse decks and of the crossing's sparam_vss deck, the rppd replaced by a
plain resistor (0 stands for a short), give the trade of the tail gate
damper. mu is the lowest common-mode mu above 0.5 GHz; below 0.5 GHz every
deck holds 1.0004, so the row's figure is the lower of the two.

| Damper (ohm) | Drain-line dampers (um) | mu at ff_cold | mu_vss at the crossing | Pulse ring at ff_cold |
| ---: | --- | ---: | ---: | ---: |
| 0 | 0.50, 2.60, 5.00 | 0.988 | 0.9989 | 0.283 |
| 1 | 0.50, 2.60, 5.00 | 0.996 | 1.0015 | 0.296 |
| 1.5 | 0.50, 2.60, 5.00 | 1.0008 | 1.0028 | 0.303 |
| 2 | 0.50, 2.60, 5.00 | 1.005 | | |
| 3 | 0.50, 2.60, 5.00 | 1.013 | | 0.325 |
| 5 | 0.50, 2.60, 5.00 | | | 0.354 |
| 10, rppd | 0.50, 2.60, 5.00 | 1.040 | 1.011 | 0.412 |
| 0 | 0.50, 2.80, 5.00 | 0.984 | 1.0010 | |
| 0 | 0.50, 2.60, 5.50 | 0.987 | 1.0013 | |
| 0 | 0.50, 2.80, 5.50 | 0.983 | 1.0035 | 0.283 |
| 0 | 0.40, 2.60, 5.00 | | 0.998 | |

The line of 10 ohm is attempt 6 as simulated by `signoff sim`. Read
linearly between the lines, the ff_cold row needs about 1.4 ohm or more
and the pulse row about 1.3 ohm or less, so no damper value holds both. The
drain-line dampers reach the crossing alone but not ff_cold. They barely
move the ring: attempt 6's core with the 10 ohm damper and the drain-line
dampers of attempt 4 (0.80, 1.84 and 3.90 um) rings to 0.416, and the
four-band drawing of attempt 4 with those dampers, in the same edited
decks, to 0.294.

8. Collectors apart (3e911a0). On attempt 7's extracted core, clipped
   extractions (Magic with the kit's setup on parts of the flattened core,
   each common source labelled, by a scratch script that is not kept)
   put s2's 62.3 fF to vss as follows: in each of the two stage 2 tails
   20.3 fF from drain to source wiring and 1.65 fF to the substrate,
   of which the kit's own Metal1 stripes side by side are 12.3 fF (0.61 fF
   a gap of 20, with the widened pieces) and the Metal3 drain straps
   3.7 fF; 8.5 fF in the stage 2 pair row; 8.3 fF in the risers and the
   collector. The Metal1 stripes' share is set by W and the PCell's pitch,
   so no finger split takes it away. Edited copies of attempt 7's ff_cold
   sparam deck then showed that s2 to vss alone needs 48.5 fF or less
   (56, 53, 50, 47 and 43 fF gave 0.9914, 0.9948, 0.9983, 1.0017 and 1.0063
   above 0.5 GHz), but that the coupling between the common sources
   counts as much: s1 to s2, 7.8 fF, set to 0 gave 1.0188 and at half
   1.0013 (s2 to s3 set to 0 changed nothing). 5.2 fF of it was the
   TopMetal1 collectors of stages 1 and 2 side by side, 1.64 um apart over
   58 um. Drawn and extracted in a scratch copy (`signoff run
   signoff/ta_core.toml --only drc,lvs,pex`, then `signoff sim
   signoff/taper_amp.toml sparam sparam_vss --corner ff_cold --samples 0`;
   the crossing by `signoff sim signoff/taper_amp_crossing.toml sparam
   sparam_vss --samples 0`), with the couplings in fF:

   | Tail order | Collectors, tail row up | s2 to vss | s1 to s2 | s1 to s3 | mu at ff_cold | mu_vss at the crossing |
   | --- | --- | ---: | ---: | ---: | ---: | ---: |
   | 1 2 1 3h in 3h 1 2 1 | 1, 2, 3 at 1.64 um (attempt 7) | 62.3 | 7.81 | 1.83 | 0.983 | 1.0004 |
   | 1 2 1 3h in 3h 1 2 1 | 1, 2, 3 with 3.44 um above 1 | 63.3 | 5.43 | 1.82 | | |
   | 1 2 1 3h in 3h 1 2 1 | 1, 3, 2 | 64.5 | 3.49 | 5.11 | 0.9904 | |
   | 1 1 3h 2 in 2 3h 1 1 | 1, 3, 2 | 62.9 | 1.69 | 6.40 | 0.9954 | |
   | 1 1 3h 2 in 2 3h 1 1 | 2, 1, 3 | 60.5 | 1.61 | 5.67 | 0.9973 | |
   | 1 1 3h 2 in 2 3h 1 1 | 2, 1, 3, stage 2 risers 1.6 um | 60.5 | 1.60 | 5.67 | 0.9973 | |
   | 1 1 3h 2 in 2 3h 1 1 | 2, 3, 1, stage 3 trunk on TopMetal2 | 60.4 | 0.34 | 6.77 | 0.9979 | 0.9975 |
   | 1 1 3h 2 in 2 3h 1 1 | 1, 2, 3 with 2.8 um above 1 | 61.3 | 2.96 | 2.74 | 1.0004 | 1.0004 |

   s1 to s3 set to 0 in the deck of the sixth line gave 1.018, so both
   couplings count. The last line is built: the stage 2 tails sit beside
   the mirror input, so that their collector spans 23 um in place of
   58 um, and the stage 2 and 3 collectors are lifted to 2.8 um above
   stage 1's and 2.28 um apart.
   Every segment keeps its current (`make layout`, 672 segments, highest
   use 98%), and DRC, LVS and extraction pass (`signoff run
   signoff/ta_core.toml`). Common-mode mu with an ideal vss is 1.0004 to
   1.0006 at the five corners, above 0.5 GHz 1.053 (tt), 1.055 (ss_cold),
   1.186 (ss_hot), 1.0025 (ff_cold) and 1.186 (ff_hot); with 0.3 nH in
   vss 1.0004 to 1.0006 (`signoff sim signoff/taper_amp.toml sparam
   sparam_vss --samples 0`). Sdd21 at 6 GHz is 8.3949 dB at tt, 6.3953 dB
   at ss_hot and 9.6782 dB at ff_cold, a drop of 1.9996 dB, Scd21 at 6 GHz
   -57.95 to -57.23 dB, and the other sparam rows are as in attempt 7. At
   the crossing, common-mode mu with the vss return is 1.0004 (1.0097
   above 0.5 GHz). The common-mode pulse ring at ff_cold is 0.281
   (`signoff sim signoff/taper_amp.toml cm_pulse --corner ff_cold
   --samples 0`) and the noise figure at 6 GHz 3.04 to 5.04 dB at the five
   corners (`signoff sim signoff/taper_amp.toml noise --samples 0`), and
   the model's Sdd21 error 0.335 dB at tt (`signoff sim
   signoff/taper_amp.toml model --corner tt --samples 0`). The ff_cold
   margin above 0.5 GHz is thin (1.0025). Scd21 over 30 samples, the
   crossing's 30 samples and the transients other than cm_pulse were not
   run on this drawing before `.ci/run` on bf45a70, which passed every row
   on it (the datasheet, section 4.1).

The capacitances of attempt 8 by net pair (fF, `signoff run
signoff/ta_core.toml`, capacitance only) are s1
to vss 121.6, s1 to each stage 1 drain 35.5, s2 to vss 61.3, s2 to each
stage 2 drain 17.8, s3 to vss 35.4 and s3 to each stage 3 drain 8.8 to 9.0.
A tail finger shorter than 5 um was not drawn: the Metal1 stripes' share
of the tails does not fall with it, and at 2.5 um the bands as drawn are
too short for their TopVia1 cuts and drain band current (`make layout`
fails).

**Source dampers, tried and not built.** Losses on the common sources were
tried in edited ff_cold sparam decks (KLU, benches/sparam_post.py rerun), and
every one lowered common-mode mu, as a source follower with capacitance on
its source predicts. On the four-band drawing, an R-C from each common
source to vss (R and C scaled by 2 and 1/2 a stage; stage 1 values 5 to
300 ohm and 0.25 to 5 pF) gave 0.235 (2 pF, no R) to 0.993 (100 ohm, 1 pF)
against 0.961 without. On attempt 7's drawing, an R-C on s2 alone (10 to
400 ohm, 0.5 to 5 pF) gave 0.638 to 0.979, and the stage 2 tails' gates
split from the bias node through 1 to 50 ohm gave 0.979 to 0.886, against
0.983 without.

**Fault patches.** The taper_amp faults injector_cut and
neutralisation_own_drain patch layout/ta_core.py as well as the netlists,
and their layout hunks no longer applied to the rewired script (`patch
--dry-run`: one hunk failed each), which a fault run reports as a failed
build, no catch. Both were rewritten against the rewired script (8b1eaeb),
and with them applied to copies of that commit the rows fail as before:
differential mu 0.890 at ff_cold and startup_enable 100% at
tt (`signoff sim` of sparam and startup_enable, extracted core), and in the
faults group of `.ci/run` on bf45a70.
