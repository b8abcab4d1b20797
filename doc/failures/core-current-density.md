# Drawn core above the kit's DC current limits (open)

**Seen.** The core drawn by layout/ta_core.py passes DRC and LVS while its
bias metal carries far more than the average DC limits of the kit's
technology LEF (Metal1 1 mA/um, Metal2 to Metal5 2 mA/um, Via1 to Via4
0.4 mA a cut, TopMetal1 15 mA/um). At the ff_hot currents of the bias bench
on the schematic (`signoff sim signoff/taper_amp_bias.toml bias --corner
ff_hot --schematic`: stage 1 tail 36.8 mA) the vss rail at the pin, 2 um of
Metal1 with 67.6 mA, uses 3,380% of its limit, the stage 1 swap neck 920%
and a tail finger stripe 575%, read from the script's dimensions.

**Cause.** The buses were sized for capacitance and DRC alone, and neither
DRC nor LVS carries a current rule.

**Attempts.** A rewiring with the high-current paths on TopMetal1 and
TopMetal2, stacked tail bands and a current table that `make layout` checks
at ff_hot passes DRC, LVS and `signoff run signoff/ta_core.toml`, with a
highest use of 93%. Its common-source wiring adds capacitance (stage 1
source to vss 76 fF before, 153 fF with two tail bands, 136 fF with four).
On the extracted core (`signoff sim signoff/taper_amp.toml sparam sparam_vss`
at the five corners, and the crossing configuration) common-mode mu falls to
0.930 and then 0.961 at ff_cold, and the crossing's mu with 0.3 nH in vss to
0.932 and then 0.948, rows that the present drawing meets. Damped padding
pairs at the drain line's ends or the gate line's ends, tried in edited
decks at ff_cold, reach 0.96 at most. In the same edited decks, stage 1
source wiring scaled to 109 fF to vss and 25 fF to each drain restores both
rows.

**Fix.** Not built. The rewiring stays out of the product until its source
capacitance is cut that far, which the four-band tails show is unlikely with
the kit's rfnmos pair cell as drawn. The item is listed in signoff/pending.
