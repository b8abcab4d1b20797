# Drawn core carrying two to thirty times the kit's DC current limit (open)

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
trunks and the swap bridges of the drain tracks). Pair units have Metal3 and
Metal4 bars that split each stripe between them, with two cuts a stripe, and
the tails carry Metal1 and Metal2 on every stripe with a drain band and a
source band of Metal3 to Metal5 across the device. Each drawn segment is
recorded with its width or cut count as drawn, and `make layout` fails and
names any segment short of its ff_hot current. The table of 564 segments is
generated into the document 'Current density of the drawn core'; the highest
use is 93% (the pair unit stripes, Metal1 at 0.28 um). DRC, LVS and
extraction pass (`signoff run signoff/ta_core.toml`).

**Open.** The rewired core adds wiring capacitance, most of it on the common
sources: s1 to vss rises from 76 to 204 fF and s1 to each stage 1 drain from
28 to 44 fF (extracted netlists of `signoff sim`). On the extracted core
(`signoff sim signoff/taper_amp.toml sparam sparam_vss noise --samples 0` at
the five corners), common-mode mu with an ideal vss falls from 1.0004 to
0.934 (tt), 0.968 (ss_cold) and 0.831 (ff_cold), and the 6 GHz drop from tt
to ss_hot grows from 1.99 to 2.01 dB. At the slow, hot crossing with bcs
passives, common-mode mu with the vss return falls from 1.0004 to 0.850.
The rows are not yet re-centred; the likely first step is less source
capacitance in the tails (Metal2 only under each stripe's own band).
