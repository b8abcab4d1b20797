# Common mode unstable with inductance in the vss return

**Seen.** With 0.3 nH between the IP's vss and the bench ground
(`signoff sim signoff/taper_amp.toml sparam_vss`, schematic), common-mode mu
fell to 0.24 (ff_hot) to 0.51 (ff_cold) near 14 GHz on the per-finger pairs
with the first cut's tails. The dip stays near 14 GHz from 0.1 to 1 nH, so the
inductance deepens a resonance of the amplifier rather than making one.

**Cause.** The stage 1 common mode. Its current returns through vss, so the
bounce on the vss inductance feeds back to every gate. A series resistance of
about 16 ohm between the stage 1 common source and its tail restored mu in an
edited deck, but costs 0.35 V of headroom.

**Fix.** Three changes together. Shorter tails (100 um / 0.13 um) with less
channel charge; the replica's rppd raised from 147 to 277 ohm, which lifts
vgcm by 0.08 V at tt and gives the tails that much more Vds; and 5 pF of cap_cmim
on the tail gates (see the common-mode pulse note). Common-mode mu with 0.3 nH
is 1.0003 to 1.0005 over the sweep and at least 1.07 above 0.5 GHz at every
corner (same bench, schematic). The replica feed PMOS then works further below
its Vdsat, which is recorded against the feed margin row.
