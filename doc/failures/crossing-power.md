# Supply power above 60 mW at tt with bcs passives (open)

**Seen.** Supply power is 61.8 mW against 60 mW at tt, 1.2 V, 27 C with bcs
passives (`make crossings`, schematic), while tt itself draws 55.2 mW. On
5887e6b, with the line inductors at the specified Q, the crossings' bias bench
draws 51.40 mA there, 61.7 mW (`signoff sim crossings/taper_amp_crossings.toml
bias --schematic --samples 0`).

**Cause.** The constant-gm reference holds gm to 1/rs, so every current rises
as the bcs rppd falls to 553 ohm from 602 ohm.

**Fix.** None yet, and the case is listed. Less current at low rs would cost
gain at the slow, hot corners, whose 6 GHz drop has 0.01 dB of margin (1.99 dB
against 2 in `.ci/run` on 5887e6b).
