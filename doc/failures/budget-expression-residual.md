# Error budget residual of 3.9 dB at 10 GHz (fixed)

**Seen.** The first error budget allocated the loss along the printed
down-sized line-gain expression and left a residual of 0.07, 1.57 and 3.87 dB
at 2, 6 and 10 GHz at tt (`signoff sim signoff/taper_amp.toml budget --corner
tt`), and 0.68 dB at 2 GHz at ff_cold.

**Cause.** The expression's peaking term assumes a line fed from its own image
impedance and applies stage 1's cutoff to every stage, so it stands 1.4 dB
above an ideal-element ladder of the same half circuit at 6 GHz and 4.2 dB at
10 GHz with the fitted stages. Its attenuation terms also overstate line loss
where the line is short. The 2 GHz part at ff_cold was the rppd corner, which
moves both terminations and which the budget took at the design values.

**Fix.** The expression's own error against the ladder is now the first step
of the allocation, the lines, devices and residual Cgd are taken along the
ladder, and the terminations are read from the kit's rppd at the corner as a
step of their own. The residual is 0.59 to 0.82 dB over the five corners in
the `.ci/run` of 3086e35 (schematic core fit, schematic and extracted
amplifier), held to 1 dB by a project row.
