# Common-mode pulse ratio above 0.3 after the tail rework

**Seen.** After the tails were shortened and vgcm lifted, the common-mode
pulse bench (`signoff sim signoff/taper_amp.toml cm_pulse`, schematic) gave a
second peak over first of 0.34 at tt and 0.40 at ff_cold, against 0.17 and
0.20 before.

**Cause.** Not ringing. The response is a main lobe of -35 mV followed by one
slow positive recovery of +12 mV, which decays in about 0.4 ns without
changing sign again. Better common-mode rejection shrank the main lobe, while
the recovery, set by the copy loop letting the tail gates follow the common
source, stayed.

**Fix.** 5 pF of cap_cmim from the tail gate net to vss, which holds the tail
gates under a common-mode step. The main lobe falls to -27 mV and the recovery
to +4 mV, and the ratio is 0.15 to 0.21 over the corners (same bench, with the
main-lobe post). With the first-lobe rule of the old post the added
decoupling read 9.3, because a 2 mV precursor counted as the first lobe; that
rule was replaced at the same time.
