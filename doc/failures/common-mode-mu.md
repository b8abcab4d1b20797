# Common-mode mu below 1 near 15 GHz

**Seen.** The first sparam runs (`signoff run signoff/taper_amp.toml`,
schematic) gave mu of the common-mode two-port of 0.87 to 0.95 between 14 and
16 GHz at every corner, while the differential mu held.

**Cause.** The tails run near-linear (about 8 ohm at stage 1), so the pairs are
almost pseudo-differential. The common-mode gain is close to the differential
gain up to 20 GHz, and the common mode sees the pairs' Cgd plus the
neutralisation capacitance as feedback, which cancels only for the
differential mode. Damping the vdd decoupling, an RC across each common source,
or a resistor in series with the vgcm decoupling each left mu below 1 or lowered
it.

**Fix.** The drain padding capacitors of each stage meet at a midpoint that
returns to vss through an rppd (80, 160 and 320 ohm). The midpoint is a virtual
ground for the differential mode, which is unchanged to the last digit, while
the common mode sees a lossy pad. Common-mode mu above 0.5 GHz is now 1.04 at
ff_cold and ff_hot, 1.05 at tt and 1.08 to 1.13 at the slow corners (run
`signoff run signoff/taper_amp.toml`, schematic). Below 0.5 GHz both mu figures sit
at 1.0003 to 1.0005, set by the reflective 10 pF couplings.
