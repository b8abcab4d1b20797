# Fault build failed on a shared temporary file (fixed)

**Seen.** In `signoff run signoff/taper_amp.toml --release` on f714df1 the
injector_cut fault's `make layout` stopped with FileNotFoundError on
/tmp/via_stack_code_pre.py, so the fault counted as not caught. The same
patch built alone.

**Cause.** The kit's PCell library writes each preprocessed PCell module to a
fixed name in the temporary folder and deletes it after loading. Two fault
builds drew the core at the same time, and one deleted the other's file.

**Fix.** `make layout` gives each drawing a temporary folder of its own under
build/ through TMPDIR. In the `.ci/run` of 3086e35 all three amplifier faults
were built and caught.
