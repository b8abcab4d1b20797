# En-after-ramp case stalls at the en edge

**Seen.** The case that holds en low through the 100 us supply ramp stopped
with a time step too small 1 ns after its pause before the en edge, at
ff_hot on the extracted core (`signoff sim signoff/taper_amp.toml
startup_enable --corner ff_hot`) and at ss, 125 C, 1.08 V with bcs passives
on the schematic (`make crossings`). The case ran the ramp in long steps,
paused 10 ns before the edge and resumed with a 10 ps step limit.

**Cause.** The change from steps of microseconds to 10 ps within one
transient. Pausing 100 ns earlier, adding a breakpoint at the pause and gear
integration each failed the same way at ss, 125 C, 1.08 V.

**Fix.** The case now runs the ramp with en low as one transient, then
restarts from the operating point at full supply with en low and raises en
5 ns into a second transient with 10 ps steps. With en low every bias node is
static, so the post compares the five start-up and bias nodes (pb, nb, kick,
bias and igcm) at the end of the ramp with the restart's first point and
refuses the run if any differs by more than 1 mV.
