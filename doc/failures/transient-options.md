# Transient benches too slow with gear integration

**Seen.** The function bench (120 ns, 6 GHz tone) had not finished after 19
minutes at tt (`signoff sim signoff/taper_amp.toml function --corner tt`,
schematic).

**Cause.** `method=gear reltol=1e-4` for every simulation drove the step to
about 0.05 ps. The default trapezoidal method with the default tolerance runs
the same 20 ns in 19 s.

**Fix.** No global options. The function bench takes 2 to 4 minutes a corner
in `signoff run signoff/taper_amp.toml`.
