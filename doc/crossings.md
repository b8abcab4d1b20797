# Corner crossings

## 1. Runs

The corners of the sign-off configuration move process, supply, temperature and
the passive corners together. The crossings below pull them apart, as the
specification's ranges allow. They are run outside CI, from
crossings/taper_amp_crossings.toml, which takes the sign-off configuration's
cells, benches and rows to these corners. The crossings are listed in the table
below.

| Crossing | Process | vdd (V) | Temperature (C) | rppd, cap_cmim |
|---|---|---|---|---|
| ss_hot_res_bcs | ss | 1.08 | 125 | bcs |
| ff_hot_low_supply | ff | 1.08 | 125 | bcs |
| ss_cold_high_supply | ss | 1.32 | -40 | wcs |
| tt_passives_wcs | tt | 1.2 | 27 | wcs |
| tt_passives_bcs | tt | 1.2 | 27 | bcs |
| ff_cold_res_wcs | ff | 1.32 | -40 | wcs |

The figures of section 2 come from these runs on commit 5887e6b, with the line
inductors at the specified Q and one sample (no mismatch) at each crossing:
`signoff sim crossings/taper_amp_crossings.toml sparam sparam_vss noise
--samples 0` and `signoff sim crossings/taper_amp_crossings.toml function
--samples 0` on the extracted core, and `signoff sim
crossings/taper_amp_crossings.toml bias --schematic --samples 0` on the
schematic, whose device operating points only the schematic names. The
start-up, enable and en-after-ramp benches were last run at the crossings in
the `make crossings` run of section 3, before the line inductors took the
specified Q.

## 2. Results

In those runs every small-signal, noise and function row held at every
crossing. The main figures are given in the table below. Power is the bias
bench's supply current times vdd, and the tail ratio is the worst of the three
stages.

| Crossing | Sdd21 2 GHz (dB) | Sdd21 6 GHz (dB) | Ripple (dB) | Gain, 6 GHz tone (dB) | NF (dB) | Power (mW) | Tail margin (mV) | Tail ratio (%) | gm1 rs | Turn-on, tone (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_res_bcs | 6.57 | 6.82 | 0.53 | 6.81 | 5.02 | 48.3 | -162 | 3.50 | 0.95 | 56 |
| ff_hot_low_supply | 7.16 | 7.45 | 0.62 | 7.53 | 4.73 | 59.5 | -138 | 2.34 | 1.05 | 43 |
| ss_cold_high_supply | 9.23 | 8.51 | 1.05 | 8.62 | 3.24 | 52.1 | 70 | 0.16 | 1.17 | 54 |
| tt_passives_wcs | 8.78 | 8.11 | 0.96 | 8.20 | 3.86 | 49.7 | 14 | 0.20 | 1.15 | 56 |
| tt_passives_bcs | 8.52 | 8.79 | 0.57 | 8.86 | 3.79 | 61.7 | -39 | 0.74 | 1.11 | 45 |
| ff_cold_res_wcs | 9.73 | 9.01 | 1.01 | 9.14 | 3.12 | 57.8 | 108 | 0.60 | 1.26 | 53 |

Differential mu is above 1 from 10 MHz to 40 GHz at every crossing, 1.22 or
more above 0.5 GHz. The common-mode figures of this section are from 5887e6b.
On the drawn gate and drain networks, common-mode mu with an ideal vss fails at
ss_cold_high_supply, where it falls below 1 (sparam bench of d55dfe0 at that
crossing, extracted core and networks, outside CI). The case is listed in
signoff/pending.

Supply power at tt_passives_bcs is 61.7 mW against 60 mW, because the
constant-gm reference raises every current as the bcs rppd falls to 553 ohm.
The specification sets power at the typical corner, where it is met, and the
case is listed in signoff/pending. The slow, hot crossing with bcs resistors
also misses the tail ratio rows with no mismatch: stage 1 is at 3.50% and stage
2 at 3.08% against 3%, because the tails sit below the model's Vdsat there. The
tail headroom row is missed at four crossings and the feed headroom row at all
six, with the same cause as at the sign-off corners (failure note 'Tail and
feed margins below 50 mV').

The thinnest case is still slow, hot devices at 1.08 V with bcs resistors.
There the tails sit 162 mV below the model's Vdsat and the replica feed PMOS
218 mV below its own, gm1 rs falls to 0.95, and Sdd21 at 2 GHz is 6.57 dB. That
crossing runs in CI as signoff/taper_amp_crossing.toml, with Sdd21 at 2 and
6 GHz over 30 mismatch samples and common-mode mu with 0.3 nH in the vss
return, all on the extracted core. In `.ci/run` on a clean clone of 5887e6b
its lowest samples give 6.52 dB at 2 GHz and 6.75 dB at 6 GHz,
and its common-mode mu with vss inductance is 1.0004 (met), 1.021 above 0.5 GHz.

## 3. The first run

The crossings were first run with `make crossings` on the per-finger schematic
of the reworked circuit, before the core was drawn, with estimated wire loads
and the line inductors at a tenth of the specified resistance (failure note
'Line inductors with ten times the specified Q'). Three transient runs did not
finish in that run. The en-after-ramp case stopped with a time step too small
at ss_hot_res_bcs and ran past its 20 minute time-out at tt_passives_bcs and
ff_cold_res_wcs with eight runs sharing the machine, and the enable sequence
stopped the same way at ff_cold_res_wcs at its first falling en edge. Both
benches were mended (doc/failures, the en-after-ramp restart and the enable
time step) and rerun at those crossings alone. The enable sequence then turned
on in 27.7 ns at ff_cold_res_wcs (schematic), and the en-after-ramp case
turned on in 56, 44 and 44 ns at ss_hot_res_bcs, tt_passives_bcs and
ff_cold_res_wcs (`signoff sim crossings/taper_amp_crossings.toml
startup_enable`, extracted core, with the post rerun on the same data once its
igcm tolerance was set). The startup bench gave a final tail current within
0.0001% of the forced operating point at every crossing, and the start-up
branch drew 0.22% to 0.76% of the reference. That run's supply power at
tt_passives_bcs was 61.8 mW.
