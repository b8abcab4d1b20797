# Gain at 6 GHz below 6 dB at ss_hot

**Seen.** The function bench gave 5.87 dB at ss_hot, and Sdd21 at 6 GHz was
5.81 dB, against 7.70 dB at tt (run `signoff run signoff/taper_amp.toml`,
schematic).

**Cause.** The reference holds gm times rs to 0.87 at tt but only to 0.77 at
ss_hot, and the wcs resistors tilt the band down by 0.7 dB at 12 GHz, as the
architecture's flatness budget expects.

**Fix.** The reference resistor was cut from 538 to 473 ohm, which raises every
current by 17% and gm by about 8%. In the same run after the change, Sdd21 at
6 GHz is 6.30 dB at ss_hot and 8.24 dB at tt, the 6 GHz tone gains 6.30 dB at
ss_hot, and supply power at tt is 50 mW.
