# Start-up branch current above 1% of the reference

**Seen.** After start, the start-up circuit drew 1.14% of the reference
current at tt (`signoff sim signoff/taper_amp.toml startup --corner tt`,
schematic).

**Cause.** The weak pull-up of the start-up inverter (0.3/4 um) stays on while
the sense device holds the kick node low.

**Fix.** The pull-up is 0.3/8 um. The branch now draws 0.30% to 0.68% over the
corners (run `signoff run signoff/taper_amp.toml`) and up to 0.85% at the
crossings (`make crossings`), on the schematic, and both supply ramps still
start the reference.
