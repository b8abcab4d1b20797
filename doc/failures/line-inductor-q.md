# Line inductors with ten times the specified Q (fixed)

**Seen.** The error budget's residual is negative at 10 GHz at every corner
(-0.59 to -0.82 dB, `.ci/run` on 3086e35): the schematic amplifier stands
above the ladder that has every element of the half circuit. With the
ladder's line resistance taken as models/ta_inductors.spice writes it, the
residual falls to 0.13 to 0.36 dB at the five corners (`signoff sim
signoff/taper_amp.toml budget` on d9e06e4 with the ladder's Q frequency set to
1 GHz in a copy, extracted core).

**Cause.** ta_line_inductor puts R = 6.2832e9 L / 10 in series with L, which
is 2 pi (1 GHz) L / 10: Q is 10 at 1 GHz and 100 at 10 GHz. The specification
asks for a Q of 10 at 10 GHz (its description of the amplifier), and the
architecture gives R = 2 pi (10 GHz) L / 10 (Architecture of the tapered
distributed amplifier, section 2). The model's comment said Q = 10 at
10 GHz, and so did the README and the datasheet. Every figure signed off so
far was made with line resistances a tenth of the specified ones. The budget
ladder takes the specified Q, so the difference landed in its residual.

**With the specified Q.** In copies of the generated sparam decks of
d9e06e4's circuit (extracted core) with R = 2 pi (10 GHz) L / 10, the gain
falls and the common mode gains the loss it lacked. The figures are given in
the table below.

| Corner | Sdd21 2 GHz (dB) | Sdd21 6 GHz (dB) | Sdd21 12 GHz (dB) | Ripple 1 to 12 GHz (dB) | S11 (dB) | Common-mode mu |
|---|---|---|---|---|---|---|
| tt | 8.62 | 7.95 | 7.73 | 1.02 | -10.9 | 1.104 |
| ss_cold | 8.24 | 7.03 | 6.60 | 1.94 | -11.7 | 1.106 |
| ss_hot | 7.13 | 5.99 | 5.59 | 1.81 | -11.8 | 1.231 |
| ff_cold | 9.42 | 9.20 | 9.13 | 0.31 | -10.0 | 1.051 |
| ff_hot | 7.69 | 7.58 | 7.58 | 0.15 | -10.0 | 1.206 |

Sdd21 at 6 GHz at ss_hot (5.99 dB against at least 6) and the ripple at both
slow corners (against at most 1.5 dB) would miss. Common-mode mu is met at
every corner, with 0.3 nH in vss at ss_hot (1.066), and at the slow, hot
crossing with bcs passives (1.095), where the built circuit gives 0.876 and
0.477.

**Fix.** The model now writes R = 2 pi (10 GHz) L / 10, and the gain is
redesigned for the slow corners with longer line sections. A first step,
every gate and drain section 1.15 times as long (about 54 ohm), was run in
the same edited decks and gave the figures in the table below.

| Corner | Sdd21 2 GHz (dB) | Sdd21 6 GHz (dB) | Sdd21 12 GHz (dB) | Ripple 1 to 12 GHz (dB) | S11 (dB) | S22 (dB) | Common-mode mu |
|---|---|---|---|---|---|---|---|
| tt | 8.67 | 8.34 | 8.21 | 0.47 | -10.6 | -14.8 | 1.120 |
| ss_cold | 8.28 | 7.41 | 7.15 | 1.29 | -11.6 | -13.8 | 1.123 |
| ss_hot | 7.17 | 6.36 | 6.10 | 1.19 | -11.8 | -13.7 | 1.245 |
| ff_cold | 9.48 | 9.61 | 9.57 | 0.36 | -9.5 | -15.6 | 1.066 |
| ff_hot | 7.70 | 7.93 | 7.90 | 0.55 | -9.6 | -13.5 | 1.225 |

The built sections are 1.2 times the 50 ohm sections (979, 490 and 245 pH on
the gate line, 1070, 535 and 268 pH on the drain line, about 55 ohm), which
leaves more margin on the slow corners' ripple and 6 GHz gain while the fast
corners' ripple stays under 0.7 dB. The drain dampers were lengthened 1.2
times with it for the slow, hot crossing (failure note 'Common-mode mu 0.477
with vss inductance at the slow, hot crossing'). From `.ci/run` on a clean
clone of 5887e6b (extracted core), the sparam figures are given in the table
below, with common-mode mu above 0.5 GHz.

| Corner | Sdd21 2 GHz (dB) | Sdd21 6 GHz (dB) | Ripple 1 to 12 GHz (dB) | S11 (dB) | S22 (dB) | Common-mode mu | Common-mode mu, 0.3 nH in vss |
|---|---|---|---|---|---|---|---|
| tt | 8.68 | 8.46 | 0.37 | -10.5 | -13.8 | 1.118 | 1.055 |
| ss_cold | 8.29 | 7.53 | 1.11 | -11.5 | -12.7 | 1.120 | 1.049 |
| ss_hot | 7.18 | 6.47 | 1.02 | -11.7 | -12.8 | 1.242 | 1.051 |
| ff_cold | 9.50 | 9.74 | 0.52 | -9.4 | -14.7 | 1.070 | 1.061 |
| ff_hot | 7.70 | 8.03 | 0.69 | -9.4 | -13.6 | 1.234 | 1.065 |

Both common-mode mu rows are met at every corner (1.0004 at 10 MHz at worst),
and the model row is 0.34 to 0.41 dB. The error budget's residual is 0.15 to
0.35 dB, where it was -0.59 to -0.82 dB, so the ladder and the amplifier now
agree on the lines. The 6 GHz drop from tt to ss_hot is 1.99 dB against at
most 2, still short of the margin that the reference's supply dependence
takes (signoff/pending).
