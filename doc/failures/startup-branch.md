# Start-up branch current above 1% of the reference

**Seen.** After start, the start-up circuit drew 1.14% of the reference
current at tt (startup bench).

**Cause.** The weak pull-up of the start-up inverter (0.3/4 um) stays on while
the sense device holds the kick node low.

**Fix.** The pull-up is 0.3/8 um. The branch now draws 0.25% to 0.85% over the
corners and crossings, and the supply ramps still start the reference.
