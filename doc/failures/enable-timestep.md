# Enable bench stalls at turn-off

**Seen.** The enable bench stopped with "timestep too small" at the falling
edge of en (105 ns), at the supply feed node, at tt (`signoff sim
signoff/taper_amp.toml enable --corner tt`, schematic). The startup bench, with
a 100 ns step limit, stopped the same way at the end of its 100 ns ramp at two
crossings (ss_hot_res_bcs and ff_cold_res_wcs, `make crossings`).

**Cause.** The pair devices use the kit's RF model with non-quasi-static
charge. As the tails turn off within a nanosecond, ngspice rejects every step
near the edge when the step limit is 50 ps. The same run with rfmode = 0, or
with a 10 ps step limit, completes. A 1 ns enable edge alone did not help.

**Fix.** The enable bench and the 100 ns ramp of the startup bench limit the
step to 10 ps, and the startup bench runs its 100 us ramp as a second
transient with the same supply source re-shaped. The product netlist keeps
rfmode = 1.

**Seen again.** With the step limit relaxed to 20 ps to save run time, the
enable bench stopped the same way at its first falling en edge at ff, -40 C,
1.32 V with wcs passives (`make crossings`, schematic). With 10 ps it turns on
in 27.7 ns there (`signoff sim crossings/taper_amp_crossings.toml enable
--corner ff_cold_res_wcs`, schematic), so the limit is back at 10 ps.
