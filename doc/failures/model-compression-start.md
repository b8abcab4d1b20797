# Model compression sweep stalled at -40 C (fixed)

**Seen.** At ss_cold the model bench's 6 GHz power sweep stopped at the first
point with "timestep too small" at 10 fs, in the flow node of a gate
termination's rppd (`signoff sim signoff/taper_amp.toml model --corner
ss_cold`). The other four corners ran.

**Cause.** The trapezoidal start of the transient, from the operating point of
the gm-cell amplifier, does not converge in the kit's rppd model at -40 C.

**Fix.** The compression deck runs with `method=gear`. The small-signal gain of
the sweep still equals the model's Sdd21 at 6 GHz to 0.001 dB at tt (`signoff sim
signoff/taper_amp.toml model --corner tt`, extracted core), and the sweep runs
at every corner in the `.ci/run` of 3086e35.
