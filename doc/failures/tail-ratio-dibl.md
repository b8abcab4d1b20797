# Tail ratio error from the mirror input copy

**Seen.** The first bias run at tt (`signoff sim signoff/taper_amp.toml bias
--corner tt`, schematic) gave each tail 4.6% above its ratio to the mirror
input.

**Cause.** The input copy ran 10 mV higher in Vgs than the pair devices, so the
mirror input sat 10 mV lower in Vds than the tails. The tails work in their
near-linear region at 0.13 V, where 10 mV moves the current by about 5%. A
whole pair unit as the copy cut nothing: the remaining 10 mV is DIBL, because the
copy's drain sits on the tail gate, about 0.4 V below the pairs' drains.

**Fix.** The copy is ten fingers of 2.16 um (8% wider than a pair unit), which
lowers its Vgs by the DIBL step. The error is now 0.5% to 1.6% over the five
corners (run `signoff run signoff/taper_amp.toml`) and 3.0% at the slow, hot,
low-resistor crossing (`make crossings`), both on the schematic.
