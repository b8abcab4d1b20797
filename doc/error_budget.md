# Error budget of the down-sized line gain

## 1. Scope

The package ta_budget evaluates the line-gain expression of The Design and
Analysis of Non-Uniform Down-Sized Differential Distributed Amplifiers (Yazdi
and Heydari), section 3, Eqs. (10) to (12), with the attenuation of one section
from section 2, Eqs. (6) to (9). It gives the amplifier's differential S21 in
three loss variants and allocates the loss between the expression's ideal S21
and the extracted S21, as the Architecture of the tapered distributed
amplifier asks in section 8. This document states how the expression is
applied to this design, where and by how much it departs from an
ideal-element ladder of the same half circuit, the printed form's range of
validity at each corner, and the corrected form that the project holds to the
ladder (section 8).

## 2. Half circuit

The expression and the ladder both describe one side of the differential
amplifier, with the tails, vgcm and vdd at AC ground. The elements
are those of the amplifier top and are listed in the table below.

| Element | Stage 1 | Stage 2 | Stage 3 | Unit |
|---|---|---|---|---|
| Gate section | 979 | 490 | 245 | pH |
| Drain section | 1070 | 535 | 268 | pH |
| Gate tap load outside the core (wire) | 10 | 10 | 10 | fF |
| Drain tap load outside the core (wire and pad) | 84.6 | 48.3 | 28.9 | fF |

The sections are 1.2 times the 50 ohm sections of the Architecture of the
tapered distributed amplifier, section 2 (816, 408 and 204 pH on the gate
line), which lowers the cutoffs and lifts the gain towards 12 GHz against the
line loss. Both lines start and end with half-sections, so the gate inductors
are 489.5, 734.5, 367.5 and 122.5 pH and the drain inductors 535, 802.5, 401.5
and 134 pH. The amplifier top rounds them to 490, 734, 367 and 122 pH and to
535, 803, 402 and 133 pH. Every line
inductor has a series resistance of 2 pi (10 GHz) L / 10, so its Q is 10 at
10 GHz and falls in proportion to frequency below. The pads are cap_cmim squares
of 7, 5 and 3.5 um at the kit's typical density. The source port is 50 ohm, the
gate termination 50 ohm, the reverse termination 56 ohm and the load 50 ohm.

Each stage is given per device as gm, Cgs, Cgd, Cn (the neutralisation
capacitance from gate to the opposite drain), Cdb, gds and rg. In the
differential mode the opposite drain swings against the own drain, so a gate
carries Cgs + Cgd + Cn to ground when its drain is quiet, a drain carries
Cdb + Cgd + Cn, and Cgd - Cn is left bridging gate and drain. The expression
takes the two shunt loads and leaves the bridge out. The pair's inversion is
left out too, as in the reference, so the complex gain is positive at low
frequency.

## 3. Expression

### 3.1 One section

With w the angular frequency, each section has a series arm Z = jwL + R
and a shunt arm Y, which is jwC on the gate line and gds + jwC on the drain
line. Its propagation constant is
theta = sqrt(Z Y), whose real part is the attenuation of Eqs. (6) and (7).
Its impedance is R0 = Re sqrt(Z / Y), and the gate section's cutoff is
wc = 2 / sqrt(L C), as in section 2 of the reference.

### 3.2 Line gain

A stage is reached through the whole gate sections before it and half its
own, and it sends its current out through half its own drain section and the
whole drain sections after it. Eq. (12) writes this for K = 2, where
theta / K^n is half of the nth section's theta / K^(n-1). The package
evaluates the sum below for stages n = 1 to N.

A = P(w) (1/2) sum over n of gm_n sqrt(R0g_n R0d_n) exp(-E_n) / D_n

Here E_n is the gate and drain propagation of stage n, D_n is 1 unless gate
resistance is included (section 4), and P(w) is the peaking term of Eq. (12),
sqrt(1 - (w / wout)^2) / (1 - (w / wc1)^2). As printed, wc1 is the first gate
section's cutoff and wout is K^N wc1. The corrected peaking terms of section
8.2 replace P(w) by a term P_n(w) for each stage inside the sum.

### 3.3 Forms

Three forms are available. They are listed in the table below.

| Form | Stages | Gate sum | Use |
|---|---|---|---|
| stages | each stage and section with its own values | as Eq. (11), up to n - 1 | the default |
| k2 | stage 1 and section 1, the others as 1/K copies, K = 2 | as Eq. (11), up to n - 1 | Eq. (12) as the reference means it |
| k2_printed | as k2 | up to N - 1 for every stage | Eq. (12) letter by letter |

The fitted stages are not exact 1/K copies, and the wire loads and pads of
section 2 do not scale at all, so the default form generalises Eq. (12) in
three ways. Each stage keeps its own gm and its own sqrt(R0g R0d) inside the
sum. Each section keeps its own theta, and a stage's half-section is half of
its own section's theta. The output cutoff K^N wc1 is read as
wc1 (wcN / wc1)^(N / (N - 1)), which is K^N wc1 for exact copies. For a uniform
line wout equals wc1, P becomes 1 / sqrt(1 - (w / wc)^2), and the form
reduces to Eq. (5) with its cutoff term read with the square that Eq. (12)
carries. With exact 1/K copies the stages and k2 forms agree to rounding,
which a test checks.

Two places in the printed equations disagree with each other. Eq. (10)
carries a factor exp(theta_d / 2) that Eq. (12) drops, and the package follows
Eq. (12). Eq. (12) runs its gate sum to N - 1 for every stage, where Eq. (11),
from which it is built, runs it to n - 1, and only the n - 1 sum keeps the
stages in phase on a lossless line. The k2_printed form keeps the printed sum
so that its cost can be read (section 6.7).

### 3.4 Terminations

The reference assumes lines matched at both ends. The package multiplies A by
a real termination factor T, which makes the lossless low-frequency limit equal
that of the terminated circuit, where every tap sits on one node. That limit is
S21 = 2 Rgt / (Rs + Rgt) (sum of gm) (RL || Rrev) sqrt(Rs / RL). T is 1 for
matched terminations, and the returned S21 is T A. Frequencies at or above the
lower of wc1 and wout are refused, since the image parameters have no meaning
there.

## 4. Loss variants

The three variants let a caller split the loss between lines and devices.
Their contents are given in the table below.

| Variant | Line inductors | Device elements |
|---|---|---|
| ideal | lossless | gm and the shunt loads of section 2 |
| lines | with series R for Q = 10 at 10 GHz | gm and the shunt loads |
| devices | with series R | gm, the shunt loads, gds and rg |

The ideal and lines variants are the expression as printed. Gds enters the
devices variant through Eq. (6). Gate resistance is not in the reference. The
package puts rg in series with Cgs alone, as the model's gm cell does, with
Cgd, Cn and the wire load on the tap itself. That gives Cgs the shunt
admittance jwCgs / (1 + jw rg Cgs) and divides the voltage that reaches gm by
D = 1 + jw rg Cgs.

## 5. Ladder check

The ladder deck tests/cases/budget_ladder.sp holds the half circuit of section
2 in ideal L, R, C and VCCS elements, seven times, with these contents. Copy 1
is ideal, copy 2 has lossy lines, copy 3 adds gds and rg, copy 4 adds the
Cgd - Cn bridge, copy 5 adds the couplings, choke and line-end loads of the
amplifier top, and copies 6 and 7 hold gds alone and rg alone on lossy lines.
The test test_ladder_against_expression in tests/test_budget.py runs it in
ngspice-45 with one thread and compares. All figures of sections 5 and 6 were
printed by `build/venv/bin/python -m pytest -q -s tests/test_budget.py -k
ladder_against`. They come from ideal elements with typed-in stage values,
neither from the schematic nor from an extracted layout, and no kit device is
simulated. The stage values, listed in the table below, are near the budget of
the Architecture of the tapered distributed amplifier, section 4, with Cn a
little under Cgd, Cdb set near the drain padding's delay match, gm / gds of
20, and rg guessed for the RF device.

| Stage | gm (mS) | Cgs (fF) | Cgd (fF) | Cn (fF) | Cdb (fF) | gds (mS) | rg (ohm) |
|---|---|---|---|---|---|---|---|
| 1 | 60 | 180 | 65 | 62 | 85 | 3 | 6 |
| 2 | 30 | 92 | 33 | 31 | 44 | 1.5 | 12 |
| 3 | 15.5 | 47 | 16.5 | 15.5 | 23 | 0.78 | 24 |

With these values the gate cutoffs of the three stages are 18.07, 35.29 and
68.17 GHz, and wout is 132.40 GHz. The table below compares S21 of the default
form with the ladder. Differences are taken before rounding.

| Variant | S21 (dB) | 1 GHz | 2 GHz | 6 GHz | 10 GHz |
|---|---|---|---|---|---|
| ideal | expression | 8.93 | 9.01 | 9.91 | 12.05 |
| ideal | ladder | 8.93 | 9.02 | 9.78 | 10.57 |
| ideal | difference | -0.00 | -0.01 | 0.13 | 1.48 |
| lines | expression | 8.96 | 8.42 | 9.08 | 11.21 |
| lines | ladder | 8.85 | 8.91 | 9.38 | 9.71 |
| lines | difference | 0.11 | -0.49 | -0.30 | 1.50 |
| devices | expression | 7.24 | 7.32 | 8.29 | 10.33 |
| devices | ladder | 7.66 | 7.71 | 8.13 | 8.44 |
| devices | difference | -0.42 | -0.39 | 0.16 | 1.89 |

The test holds the 1 GHz ideal difference within 0.02 dB and each difference
at 2, 6 and 10 GHz within 0.02 dB of this table, so that a change to the
expression or the deck shows here. The phase of the expression less that of the
ladder is -1.3, -0.6 and 7.5 degrees at 2, 6 and 10 GHz for the ideal
variant, -0.6, 2.7 and 11.3 degrees for the lines variant and -0.9, 1.0 and
8.1 degrees for the devices variant.

## 6. Where the expression and the ladder differ

The losses that the expression and the ladder give, each variant against the
one before it, are listed in the table below. The ladder alone gives the
residual Cgd and the elements outside the expression.

| Loss (dB) | Source | 1 GHz | 2 GHz | 6 GHz | 10 GHz |
|---|---|---|---|---|---|
| lines | expression | -0.03 | 0.59 | 0.83 | 0.85 |
| lines | ladder | 0.08 | 0.11 | 0.40 | 0.86 |
| devices | expression | 1.72 | 1.10 | 0.79 | 0.87 |
| devices | ladder | 1.19 | 1.20 | 1.25 | 1.26 |
| gds alone | expression | 1.72 | 1.10 | 0.73 | 0.69 |
| gds alone | ladder | 1.19 | 1.19 | 1.14 | 1.01 |
| rg alone | expression | -0.00 | 0.00 | 0.06 | 0.17 |
| rg alone | ladder | 0.00 | 0.01 | 0.11 | 0.25 |
| residual Cgd | ladder | 0.00 | 0.01 | 0.07 | 0.14 |
| outside the expression | ladder | 0.17 | 0.08 | 0.17 | 0.16 |

### 6.1 Low-frequency limit and terminations

At 1 GHz the ideal expression is within 0.01 dB of the ladder. The
termination factor T is 0.9286, or -0.64 dB. The expression takes each stage's
current into the lines' own impedance, which is near 56 ohm on the gate line
and 60 ohm on the drain line with the lengthened sections, while at low
frequency the taps sit on the 50 ohm gate termination and on the 56 ohm
reverse termination in parallel with the load. Without T the ideal expression
would be 0.64 dB above the ladder at 1 GHz.

### 6.2 Peaking term and the half-section ends

On a lossless line the stages add in phase, so the ideal expression is its
low-frequency value times the peaking term P. P is 0.11, 1.01 and 3.15 dB at 2,
6 and 10 GHz, while the ladder rises only 0.09, 0.85 and 1.64 dB above its
1 GHz value. This is most of the ideal difference of section 5. P holds the
line's input at half the source voltage, which needs a source equal to the
line's image impedance. The plain half-section at the input presents the
T-end image impedance R0 sqrt(1 - (w / wc1)^2), 46.3 ohm at 10 GHz, to the
50 ohm port, and that takes back most of the rise. On an image-terminated line
fed from a source of R0 the first tap rises by 2 / (1 + sqrt(1 - (w / wc1)^2)),
which is 0.76 dB at 10 GHz against the 3.15 dB of P. P also applies stage 1's
term to all three stages, although stages 2 and 3 sit below cutoffs of 35.29
and 68.17 GHz and peak less. Eq. (12) divides by 1 - (w / wc)^2 itself, where
Eq. (5) divides by a square root of its cutoff term. The reflections where sections of different
cutoff meet are not in the expression either. Part of the phase differences
of section 5 comes from theta = sqrt(Z Y) itself, whose phase 2 w / wc is the
short-section value of the image phase 2 asin(w / wc). For stage 1 at 10 GHz
it is 5.6% short, so the expression leads the ladder.

### 6.3 Line loss at low frequency

The expression puts 0.59 dB of line loss at 2 GHz where the ladder has 0.11 dB.
The series resistance is fixed, so the inductor Q is 2 at 2 GHz and 1 at
1 GHz, and theta = sqrt(Z Y) then gives an attenuation per section that holds
for a long line. The gate line is 0.39 rad long from the input to its end at
2 GHz, so the series resistance acts against the terminations instead, and
the current to the gate termination even lifts the taps near the input. The
lossy R0 = Re sqrt(Z / Y) is also 10% above sqrt(L / C) at 1 GHz, which is why
the lines variant of the expression is 0.03 dB above its ideal variant there.
At 10 GHz, where the line is longer and Q is 10, the two agree within 0.01 dB.

### 6.4 Drain conductance

The expression puts 0.69 dB on gds at 10 GHz and the ladder 1.01 dB, and the
ladder reaches 1.19 dB at 1 GHz. In the expression a stage's current loses only
to the gds of its own tap (half) and of the taps between it and the load. Where
the drain line is short against a wavelength, every tap's gds, also those
behind the stage, shunts the one node that the taps form with the load and the
reverse termination. That costs 20 log10(1 + 5.28 mS (50 || 56 ohm)), or
1.13 dB. Below 2 GHz the expression errs the other way, 1.72 dB at 1 GHz.
There stage 1's gds of 3 mS is 1.6 times the susceptance of its 297 fF drain
tap, so the drain section's R0 = Re sqrt(Z / Y) falls well under
sqrt(L / C).

### 6.5 Gate resistance

Gate resistance is not in the reference, and the series form of section 4
gives 0.06 and 0.17 dB at 6 and 10 GHz against the ladder's 0.11 and 0.25 dB.
The ladder holds rg in series with Cgs in the same way, so the difference is
the one of section 6.4 on the gate line. In the expression a stage's gate
loses only to the shunt conductance of the taps before it, while on a short
line every tap's conductance, 0.50 mS in all at 6 GHz, loads the one node
that the taps form with the 25 ohm of source and gate termination. That
costs 20 log10(1 + 0.50 mS 25 ohm), or 0.11 dB, as in the ladder.

### 6.6 Residual Cgd and the elements outside

The expression has no gate-to-drain element. With Cgd - Cn of 3, 2 and 1 fF
bridging gate and drain, the ladder loses 0.01, 0.07 and 0.14 dB more at 2, 6
and 10 GHz, and the allocation takes this term from the ladder (section 7). The 10 pF couplings with their 60 fF plates, the 40 nH choke and
the 10 and 15 fF line-end loads cost the ladder another 0.08, 0.17 and 0.16 dB
at 2, 6 and 10 GHz. They are in neither the expression nor the allocation's
named terms, so they fall in the residual.

### 6.7 The K = 2 form and the printed gate sum

The k2 form, which takes stage 1 as the pattern for all three stages, is
within 0.06 dB of the default form at 2, 6 and 10 GHz on these values. Its
differences from the ladder are -0.05, 0.09 and 1.45 dB for the ideal variant,
-0.52, -0.33 and 1.47 dB for the lines variant and -0.45, 0.12 and 1.86 dB for
the devices variant. Its termination factor is 0.9144. The k2_printed form
delays stage 1 by the first two gate sections and stage 2 by the second, so
the stages leave phase and the total lags the ladder by 13.7, 37.9 and
55.7 degrees at 2, 6 and 10 GHz for the ideal variant. Its magnitude less the
ladder's is -0.13, -0.62 and -0.60 dB for the ideal variant, -1.06, -1.53 and
-1.09 dB for the lines variant and -0.99, -1.15 and -0.92 dB for the devices
variant. Being out of phase, it stands nearer the ladder than the default
form at 10 GHz and further from it at 2 and 6 GHz.

## 7. Loss allocation

Because the printed expression misses the ladder by up to 1.9 dB at 10 GHz,
the loss is allocated along the ladder, and the expression's own error is the
first step. ta_budget.ladder solves the same half circuit as the deck of
section 5 by nodal analysis in numpy, in four variants (ideal, lines, devices
and bridge, the last with the Cgd - Cn bridge), and a test holds it within
0.001 dB of the ngspice deck. The command bench benches/budget.py fits the
stages on the schematic core at the corner (the same block simulation as the
model bench), reads the kit's gate and reverse terminations at the corner
from an operating point of the two rppd devices, and passes the results to
allocate. The steps, all positive when S21 falls, are defined in the table
below.

| Figure | Definition |
|---|---|
| ideal | S21 of the printed expression, design terminations |
| expression | the expression less the ideal ladder, both with the design terminations |
| resistors | the ideal ladder with the design terminations less the same ladder with the corner's |
| lines | the ideal ladder less the ladder with line loss, corner terminations |
| devices | the ladder with line loss less the ladder with gds, rg and the bridge |
| cgd | the ladder with gds and rg less the ladder with the bridge, already inside devices |
| residual | the ladder with the bridge less the schematic S21 |
| extraction | the schematic S21 less the extracted S21 |

The ideal figure less the expression, resistors, lines, devices, residual and
extraction figures is the extracted S21, to rounding. The residual holds what
lies outside the half circuit: the couplings and their plates, the choke, the
line-end wire loads, the kit's rppd and cap_cmim in place of ideal elements,
and what the fitted cells leave of the transistors. The ladder and the
amplifier take the same line resistance, Q = 10 at 10 GHz. Until the line
inductor model was corrected it wrote a tenth of that resistance, and the
residual was -0.59 to -0.82 dB at 10 GHz (`.ci/run` on 3086e35); it is now
0.11 to 0.35 dB at the five corners with the corrected model and the longer
sections of section 2 (`.ci/run` on a clean clone of 5887e6b).
budget_residual_db is the
largest absolute residual of the three frequencies, and the project holds it
to 1 dB.

Because every step after the first is taken along the ladder, the chain sums
to the extracted S21 whatever the printed expression gives, and its first
step, budget_expression, is the printed form's own error, 0.9 to 1.3 dB at
6 GHz and 3.7 to 4.6 dB at 10 GHz (section 8.3). The allocation therefore says
nothing about the expression itself. Section 8 states where the printed form
holds and holds a corrected form to the ladder with a project row of its own. It is followed by budget_ideal, budget_expression, budget_resistors,
budget_lines, budget_devices, budget_cgd, budget_residual, budget_extraction
and budget_extracted at each frequency, named as in budget_lines_2g_db. A NaN,
a missing or repeated frequency, a frequency other than the three, or lists
of unequal length raise ValueError.

## 8. Range of validity and the corrected form

### 8.1 Range of validity

The budget bench compares each form of the expression with the ideal ladder,
both lossless and with the design terminations, from the stages fitted on the
schematic core at the corner. It sweeps from 100 MHz in 50 MHz steps up to
0.95 of the lower of wc1 and wout and reports the frequency below which the
form stays within 0.5 dB of the ladder, interpolated between the last step
within and the first step outside, in GHz and as a fraction of the first gate
section's cutoff fc1 = wc1 / 2 pi. A form that stays within 0.5 dB to the end
of the sweep reports the sweep's end. The figures are budget_NAME_valid_ghz
and budget_NAME_valid_fraction, NAME being printed, sections, corrected or
none. The first gate section's image impedance sqrt(L / C) is printed as
budget_gate1_ohm.

The fitted cutoffs and the range of each form at the five corners are listed
in the table below. All come from `signoff sim signoff/taper_amp.toml budget
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0` on 953d30d, with the
stages fitted on the schematic core and the forms against the ideal-element
ladder. No extracted figure enters them. The bench, which also runs the
schematic and the extracted amplifier for the allocation, took 2 to 3 minutes
a corner with two corners side by side, 466 s for the five.

| Corner | fc1 (GHz) | fc2 (GHz) | fc3 (GHz) | Gate section 1 (ohm) | Printed holds to (GHz) | Fraction of fc1 | Corrected holds to (GHz) | Fraction of fc1 |
|---|---|---|---|---|---|---|---|---|
| tt | 15.62 | 30.86 | 60.32 | 48.0 | 4.43 | 0.283 | 8.38 | 0.536 |
| ss_cold | 15.67 | 30.97 | 60.61 | 48.2 | 4.50 | 0.287 | 8.57 | 0.547 |
| ss_hot | 15.87 | 31.35 | 61.65 | 48.8 | 4.77 | 0.300 | 9.17 | 0.578 |
| ff_cold | 15.11 | 29.89 | 58.56 | 46.5 | 3.96 | 0.262 | 7.13 | 0.472 |
| ff_hot | 15.30 | 30.28 | 59.30 | 47.0 | 4.12 | 0.270 | 7.58 | 0.496 |

The printed form holds within 0.5 dB of the ladder below 0.26 of the first
gate section's cutoff at every corner (3.96 GHz at ff_cold, 4.77 GHz at
ss_hot), so it covers the 2 GHz point of the budget and none of the 6 and
10 GHz points. The corrected form holds below 0.47 of fc1 (7.13 GHz at
ff_cold), which covers 2 and 6 GHz at every corner and not 10 GHz.

### 8.2 Corrected form

The printed peaking term raises every stage by the rise of the first gate
tap, 1 / (1 - (w / wc1)^2), which Eq. (2) of the reference gives for a tap of a
line fed from a source equal to its own image impedance. Three corrected terms
were evaluated, each inside the sum of section 3.2. They are listed in the
table below.

| Peaking | Term of stage n | Figures |
|---|---|---|
| printed | sqrt(1 - (w / wout)^2) / (1 - (w / wc1)^2), Eq. (12) | budget_printed_error |
| sections | sqrt(1 - (w / wout)^2) / (1 - (w / wcn)^2), each stage's own cutoff | budget_sections_error |
| sections_root | 1 / sqrt(1 - (w / wcn)^2), the cutoff term of Eq. (5) with each stage's own cutoff | budget_corrected_error |
| none | 1 | budget_none_error |

How closely each tracks the ideal ladder is summarised in the table below,
with the worst absolute error over the five corners of the run of section 8.1
and, in the last column, the error at 6 GHz on the architecture's stage values
of section 5 (the ladder test, `build/venv/bin/python -m pytest -q -s
tests/test_budget.py -k ladder_against`, ideal elements).

| Peaking | Worst at 2 and 6 GHz (dB) | Worst at 10 GHz (dB) | Lowest range within 0.5 dB (GHz) | Architecture values, 6 GHz (dB) |
|---|---|---|---|---|
| printed | 1.29 | 4.63 | 3.96 (ff_cold) | 0.13 |
| sections | 0.79 | 3.08 | 4.98 (ff_cold) | -0.21 |
| sections_root | 0.30 | 1.33 | 7.13 (ff_cold) | -0.54 |
| none | 0.44 | 0.71 | 6.68 (ss_hot) | -0.88 |

The package's corrected form is sections_root, ta_budget.CORRECTED, for three
reasons taken from these numbers. It has the smallest worst error at 2 and
6 GHz, the frequencies the project row holds, 0.30 dB against 0.44 dB for no
peaking term and 0.79 dB for the printed term with per-section cutoffs. Its
lowest range within 0.5 dB is the widest of the four. Of it and no peaking
term, it is the nearer on the architecture's stage values, whose gate line
sits near 55 ohm. No peaking term is the nearer at 10 GHz (0.71 dB against 1.33 dB),
and neither holds there.

Two things set the sizes. The fitted gate loads put the first gate section at
46 to 49 ohm, below the 50 ohm source, so the T-end image impedance
R0 sqrt(1 - (w / wc1)^2) falls further below the source as the frequency rises
and takes back most of the first tap's rise (section 6.2). Eq. (5) carries
only the square root of the printed cutoff term, and per-section cutoffs give
stages 2 and 3, which sit below cutoffs of 30 and 60 GHz, almost no rise.
The printed term with per-section cutoffs still gives stage 1, more than half
of the gain, the full 1 / (1 - (w / wc1)^2), which is why it stays 0.44 to
0.79 dB high at 6 GHz. The corrected form is an image-parameter estimate like
the printed one and is not exact. On the architecture's values, with a 55 ohm
gate line, it is 0.54 dB low at 6 GHz, outside the bar.

### 8.3 Errors per corner

The errors of the printed and corrected forms against the ideal ladder at
the five corners are given in the table below, from the run of section 8.1.
They are the expression less the ladder, in dB, positive when the expression
is high. The printed form's error is the same figure as the allocation's
budget_expression step of section 7.

| Corner | Printed 2 GHz | Printed 6 GHz | Printed 10 GHz | Corrected 2 GHz | Corrected 6 GHz | Corrected 10 GHz | Row figure |
|---|---|---|---|---|---|---|---|
| tt | 0.09 | 1.04 | 3.99 | -0.01 | 0.12 | 0.97 | 0.12 |
| ss_cold | 0.08 | 1.00 | 3.92 | -0.01 | 0.09 | 0.92 | 0.09 |
| ss_hot | 0.07 | 0.89 | 3.65 | -0.02 | 0.00 | 0.75 | 0.02 |
| ff_cold | 0.12 | 1.29 | 4.63 | 0.02 | 0.30 | 1.33 | 0.30 |
| ff_hot | 0.11 | 1.19 | 4.40 | 0.01 | 0.23 | 1.20 | 0.23 |

### 8.4 Project row

The project row budget_corrected holds budget_corrected_error_db, the
corrected form's worst absolute error against the ideal ladder at 2 and
6 GHz, to 0.5 dB at every corner. The losses that the budget allocates are a
few tenths of a dB each (in the run of section 8.1, the line loss 0.06 to
0.52 dB at 2 and 6 GHz, the resistor corner up to 0.76 dB, the residual Cgd
at most 0.06 dB), so an
expression further than half a dB from the circuit it stands for would be
larger than the terms it is meant to split. A tighter bar, 0.2 dB, would
leave ff_cold and ff_hot outside with this form. The row is met at all five
corners, worst 0.30 dB at ff_cold, in the run of section 8.1. The 10 GHz point
is outside the corrected form's range at every corner, and no row holds it.

## 9. Interface

The package's calls are listed below. Stages are Stage instances or dicts with
the seven keys, in S, F and ohm. peaking is one of PEAKING (section 8.2) and
applies to the stages form only. A non-positive gm, Cgs, Cgd or Cdb, a
negative Cn, gds or rg, a NaN, or lines and taps whose count differs from the
stages' raise ValueError. Cn may be zero for a pair without neutralisation.

```python
line_gain(frequency, stages, lines=DESIGN_LINES, terminations=DESIGN_TERMINATIONS,
          variant="ideal", form="stages", peaking="printed")
    # LineGain with .s21, .s21_db, .expression (A) and .termination (T)
budget_s21_db(frequency, stages, lines=DESIGN_LINES, terminations=DESIGN_TERMINATIONS,
              form="stages", peaking="printed")
    # {"ideal": dB, "lines": dB, "devices": dB}
gate_cutoffs(stages, lines=DESIGN_LINES)
    # each gate section's cutoff in Hz
form_error_db(frequency, stages, peaking="printed", lines=DESIGN_LINES,
              terminations=DESIGN_TERMINATIONS)
    # ideal expression less ideal ladder, dB
validity(stages, peaking="printed", bar=TRACKING_DB, lines=DESIGN_LINES,
         terminations=DESIGN_TERMINATIONS)
    # Validity with .frequency, .fraction (of fc1), .cutoff and .reached_end
form_figures(stages, lines=DESIGN_LINES, terminations=DESIGN_TERMINATIONS)
    # the figures of section 8, budget_corrected_error_db first
ladder_s21(frequency, stages, lines=DESIGN_LINES, terminations=DESIGN_TERMINATIONS,
           variant="devices")
    # complex S21 of the ideal-element half circuit
ladder_s21_db(frequency, stages, lines=DESIGN_LINES, terminations=DESIGN_TERMINATIONS)
    # {"ideal": dB, "lines": dB, "devices": dB, "bridge": dB}
allocate(frequency, expression_db, ideal_db, corner_db, lines_db, devices_db, bridge_db,
         schematic_db, extracted_db)
    # Allocation with .figures(), .table() and .worst_residual
```
