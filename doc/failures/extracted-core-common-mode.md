# Common-mode mu below 1 on the extracted core (fixed)

**Seen.** With the core extracted (capacitance only), common-mode mu fell to
0.75 (ff_cold) to 0.93 (ss_hot) between 18 and 20 GHz, ripple rose to 1.62 dB
at ss_cold and Sdd21 at 6 GHz reached 9.59 dB at ff_cold (`signoff sim
signoff/taper_amp.toml sparam` at the five corners, first drawing, 1,341 fF of
wiring). The per-finger schematic had given at least 1.07 above 0.5 GHz.

**Cause.** The wiring between each pair's drains and its common source, and
between the common sources and vss. In edited copies of the generated tt deck,
deleting the drain-to-source wiring alone raised mu from 0.907 to 0.997,
deleting the source-to-vss wiring alone to 1.008, and deleting both to 1.110.
Stage 1 and stages 2 and 3 share the effect about equally. The source-to-vss
capacitance raises the common-mode transconductance, and the drain-to-source
capacitance adds a reverse path from the drains through the common source and
Cgs to the gates, on top of Cgd and the neutralisation capacitance, which add
for the common mode.

**Attempts.** Three, on the extracted core.

| Attempt | Change | tt | ff_cold | Worst corner |
|---|---|---|---|---|
| 1 | drawing reworked, 1,099 fF of wiring (d1-s1 57.6 to 27.6 fF a side, s1-vss 101.9 to 76.3 fF) | 0.907 | 0.866 | 0.866 (ff_cold) |
| 2 | drain dampers retuned to 19 GHz (63, 126 and 253 ohm) | 0.925 | 0.876 | 0.876 (ff_cold) |
| 3 | attempt 2's dampers at half resistance, and a damped pad pair at every gate tap (25, 12.5 and 6 fF to a midpoint, 100, 200 and 400 ohm to vss) | 0.976 | 0.922 | not run |

Attempt 1 is built (`signoff sim signoff/taper_amp.toml sparam`, extracted).
The final drawing, with shorter bias tracks, has 1,031 fF of wiring and gives
the same figures to five digits in `signoff run signoff/taper_amp.toml`.
Attempts 2 and 3 were run on edited copies of the generated tt and ff_cold
decks. Attempt 3 costs 0.13 dB of Sdd21 at 6 GHz, which the 6 GHz spread row
cannot spare, so neither is built.

**Fix.** None yet, and the common-mode rows stay open. What is left of both
capacitances sits mostly in the kit's transistor cells. Each pair unit's Metal1
contact stripes give about 3 fF from drain to source, and each 100 um tail's
stripes about 10 fF from its drain to vss. A common-mode fix needs a change in
the core, such as less tail drain capacitance per unit of current.

**With vss inductance.** With 0.3 nH in the vss return the extracted core
holds common-mode mu of 1.036 to 1.075 above 0.5 GHz at four corners, but
ss_hot has a sharp common-mode resonance near 15 GHz where mu is 0.959
(`signoff run signoff/taper_amp.toml` in CI, final drawing). The first
drawing, with longer bias tracks, gave 1.032 at the same frequency point, so
the margin there is a few hundredths either way. That row is open too.


**Fix.** The line inductor model was found to have ten times the specified
Q at 10 GHz. With the specified Q the common-mode mu of this circuit was 1.051
at ff_cold and at least 1.05 at every corner, and 1.066 with 0.3 nH in vss at
ss_hot (copies of the generated sparam decks of d9e06e4, extracted core). The
model was corrected together with line sections 1.2 times as long and
dampers 1.2 times as long, and both common-mode mu rows are met at every
corner (section 'Fix' of the failure note 'Line inductors with ten times the
specified Q').
