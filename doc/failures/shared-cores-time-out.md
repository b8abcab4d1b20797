# Transients past their time-outs with two runs on the cores (fixed)

**Seen.** `.ci/run` and `signoff run signoff/taper_amp.toml --release`, both on
clean clones of 5887e6b, were started together on the machine's eight cores.
After about 125 minutes both amplifier spec groups ended in ERROR: the function
bench at tt had not finished after its 45 minutes, nor the startup bench at tt
after its 60 minutes, so the function, power and turn-on rows had no value: 17
of 22 items passed in CI, and 15 in the release, whose startup_enable bench at
tt ran past its 45 minutes as well. The same revision's sparam, noise, model,
budget, enable and common-mode benches gave their values.

**Cause.** Each run starts one ngspice a core, so the two together, with the
crossings' six function runs for about 40 minutes, held two to three
simulations a core (load average 16 to 20). The function bench at tt, which
took 15 minutes in the rerun alone, ran past its 45. Nothing in the design or
the benches changed.

**Fix.** Both runs were stopped by their process groups, and `.ci/run` was
started again alone. A full run, CI or release, is started only when no other
simulation runs on the machine.
