# Common-mode mu 0.477 with vss inductance at the slow, hot crossing (fixed)

**Seen.** At ss, 125 C and 1.08 V with bcs passives, common-mode mu with
0.3 nH in the vss return is 0.477 at 15.0 GHz on the extracted core
(`signoff sim signoff/taper_amp_crossing.toml sparam_vss`, and `.ci/run` on
3086e35). With an ideal vss it is 1.015 above 0.5 GHz.

**Cause.** The bcs rppd lowers the constant-gm reference's resistor, which
raises every current, and at 1.08 V the tails then sit about 160 mV below
their Vdsat, so the pairs reject the common mode by only 7 dB. In copies of
the generated deck, the reference resistor and the replica's rz at their wcs
values (everything else bcs) raised mu to 0.881, and 0.1 nH in place of
0.3 nH to 0.763. Stage 1's common mode dominates: a damped pad pair at its
gates raised mu most, while the same pair at stage 2 or 3 left it at 0.401
and 0.479. Behind all of it lay
the line inductor model, whose Q was ten times the specified one (failure note
'Line inductors with ten times the specified Q').

**Attempts.** Four, on the extracted core. The records are given in the table
below.

| Attempt | Change | mu_cm_vss at the crossing | Other rows | Built |
|---|---|---|---|---|
| 1 | common-mode dampers at the drain pads, 0.7 of their length | 0.477 | mu with vss met at the five corners (1.037 above 0.5 GHz) | yes, 3086e35 |
| 2 | damped pads at the gate input, 12 um cap_cmim a side to a midpoint with 33 ohm of rppd to vss, the first gate section made whole (816 pH) so that the pads are the line's first half shunt, and 5 um pads with 50 ohm at the stage 1 gates | 1.0003 (1.022 above 0.5 GHz), met | common-mode mu met at the five corners (1.0004 at ff_cold, 1.048 above 0.5 GHz), S11 -11.2 dB at worst, ripple 1.29 dB at ff_hot, the other rows of those benches as before (the stretch row of the highest 6 GHz gain still missed, 9.81 dB), but the budget residual 1.24 dB at ff_hot against at most 1 | no |
| 3 | line inductors at the specified Q, 10 at 10 GHz, with attempt 1's circuit | 1.095, met | Sdd21 at 6 GHz 5.99 dB at ss_hot and ripple 1.94 dB at ss_cold, both missed | no |
| 4 | line inductors at the specified Q, line sections 1.2 times as long, and the drain dampers 1.2 times as long (75, 149 and 296 ohm with wcs rppd at 27 C) | 1.0004 (1.021 above 0.5 GHz), met | every row of the five corners met but the stretch row of the highest 6 GHz gain (9.74 dB) | yes, 5887e6b |

Attempt 2 was run with `signoff sim` on the crossing and on the five corners
(sparam, sparam_vss, noise, cm_pulse, model, budget and function), in a copy
of the project. Its budget residual missed because the ladder takes the
specified Q while the amplifier's inductors had ten times that, and the pads
moved the schematic further from the ladder at 10 GHz. Attempt 3 was run on
copies of the generated decks.

With the specified Q and the longer sections alone, mu at the crossing was
0.998; the sections at 1.0, 1.1, 1.15 and 1.25 times gave 1.095, 0.995, 0.989
and 0.940, and the dampers at 0.8, 1.1, 1.2, 1.3 and 1.5 times their former
length with 1.2 times the sections gave 0.959, 1.014, 1.021, 1.017 and 1.005
(`signoff sim signoff/taper_amp_crossing.toml sparam_vss --samples 0` in
copies of the project).

**Fix.** Attempt 4, built in 5887e6b. The longer dampers change no
differential figure, and common-mode mu with 0.3 nH in the vss return is at
least 1.049 above 0.5 GHz at the five corners, with a ring ratio of at most
0.268 after a common-mode pulse (`signoff sim
signoff/taper_amp.toml sparam sparam_vss cm_pulse --samples 0` in a copy,
extracted core).
