# Budget expression never held to the ladder (fixed)

**Seen.** The printed line-gain expression stood 1.00 to 1.29 dB above the
ideal-element ladder at 6 GHz at four corners and 4.63 dB at 10 GHz at
ff_cold, more than all the physical losses of the budget together, while the
budget_residual row read 0.11 to 0.35 dB and passed (`signoff sim
signoff/taper_amp.toml budget --corner tt,ss_cold,ss_hot,ff_cold,ff_hot
--samples 0` on 2b63d54, schematic core fit, schematic and extracted
amplifier).

**Cause.** The allocation takes every step after the first along the ladder,
and the residual is the ladder against the schematic amplifier, so the chain
sums to the extracted S21 whatever the expression gives. Nothing held the
expression itself. Its peaking term raises all three stages by the first
gate section's 1 / (1 - (w / wc1)^2), with wc1 at 15.1 to 15.9 GHz from the
fitted stage 1 load, which is 4.4 to 4.6 dB at 10 GHz. The ladder, with a
50 ohm source on a 46 to 49 ohm gate line, rises only 0.34 to 0.71 dB above
its low-frequency gain there (the unpeaked sum's error, budget_none_error).

**Fix.** The budget bench states the printed form's range of validity at
each corner (within 0.5 dB of the ladder below 0.26 to 0.30 of fc1) and
carries a corrected form, the cutoff term of Eq. (5) with each stage's own
section cutoff, whose error at 2 and 6 GHz is held to 0.5 dB by the project
row budget_corrected. It is 0.02 to 0.30 dB at the five corners (same
command on 953d30d). The printed form's error stays printed beside it. The
choice and the figures are in Error budget of the down-sized line gain,
section 8.
