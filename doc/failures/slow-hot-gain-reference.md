# Slow, hot gain with no margin over mismatch

**Seen.** With the first cut's reference, gm1 times rs was 0.82 at tt, 0.70 at
ss_hot and 0.64 at ss, 125 C, 1.08 V with bcs passives. At that crossing the
lowest Sdd21 at 2 GHz over 30 fixed-seed mismatch samples was 5.99 dB (`signoff
sim signoff/taper_amp_crossing.toml sparam`, schematic).

**Cause.** The beta multiplier had K = 4 and long-channel reference devices,
so it held a long-channel gm to 1/rs, not the pairs' gm. A 16% drop of rs
raised the pairs' gm by only 7%.

**Fix.** The reference devices are two-finger copies of the pair device at the
pairs' density, with K = 8 and rs of 600 ohm. gm1 times rs is now 1.13 at tt,
1.00 at ss_hot and 1.21 at ff_cold (`signoff run
signoff/taper_amp_bias.toml`, schematic), and the lowest Sdd21 over the 30
samples at the crossing is 6.69 dB at 2 GHz and 6.85 dB at 6 GHz (schematic).
Supply power at tt rises to 55 mW.
