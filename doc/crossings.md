# Corner crossings

## 1. Runs

The corners of the sign-off configuration move process, supply, temperature and
the passive corners together. The crossings below pull them apart, as the
specification's ranges allow. They were run once, outside CI, with `make
crossings` (crossings/taper_amp_crossings.toml) on the per-finger schematic of
the reworked circuit, before the core was drawn, with estimated wire loads. The
bias bench runs on the schematic in every case. The crossings are listed in the
table below.

| Crossing | Process | vdd (V) | Temperature (C) | rppd, cap_cmim |
|---|---|---|---|---|
| ss_hot_res_bcs | ss | 1.08 | 125 | bcs |
| ff_hot_low_supply | ff | 1.08 | 125 | bcs |
| ss_cold_high_supply | ss | 1.32 | -40 | wcs |
| tt_passives_wcs | tt | 1.2 | 27 | wcs |
| tt_passives_bcs | tt | 1.2 | 27 | bcs |
| ff_cold_res_wcs | ff | 1.32 | -40 | wcs |

## 2. Results

Every small-signal, noise and function row held at every crossing. The main
figures are given in the table below.

| Crossing | Sdd21 2 GHz (dB) | Sdd21 6 GHz (dB) | Ripple (dB) | Gain, 6 GHz tone (dB) | NF (dB) | Power (mW) | Tail margin (mV) | Tail ratio (%) | gm1 rs | Turn-on, tone (ns) |
|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot_res_bcs | 6.76 | 6.96 | 0.99 | 6.95 | 5.04 | 48.6 | -160 | 2.77 | 0.95 | 42 |
| ff_hot_low_supply | 7.52 | 7.67 | 1.01 | 7.75 | 4.71 | 59.9 | -134 | 1.44 | 1.05 | 34 |
| ss_cold_high_supply | 9.46 | 8.55 | 1.25 | 8.67 | 3.30 | 52.2 | 72 | 0.16 | 1.17 | 47 |
| tt_passives_wcs | 9.04 | 8.17 | 1.18 | 8.25 | 3.92 | 49.8 | 16 | 0.20 | 1.15 | 48 |
| tt_passives_bcs | 8.70 | 8.86 | 0.97 | 8.91 | 3.79 | 61.8 | -36 | 0.38 | 1.11 | 36 |
| ff_cold_res_wcs | 9.95 | 8.98 | 1.31 | 9.11 | 3.18 | 57.8 | 110 | 0.61 | 1.26 | 48 |

Supply power at tt_passives_bcs is 61.8 mW against 60 mW, because the
constant-gm reference raises every current as the bcs rppd falls to 553 ohm.
That case is listed in signoff/pending. Three transient runs did not finish in
this run. The en-after-ramp case stopped with a time step too small at
ss_hot_res_bcs and ran past its 20 minute time-out at tt_passives_bcs and
ff_cold_res_wcs with eight runs sharing the machine, and the enable sequence
stopped the same way at ff_cold_res_wcs at its first falling en edge. Both
benches were mended (doc/failures, the en-after-ramp restart and the enable
time step) and rerun at those crossings alone. The enable sequence then turns
on in 27.7 ns at ff_cold_res_wcs (schematic), and the en-after-ramp case turns
on in 56, 44 and 44 ns at ss_hot_res_bcs, tt_passives_bcs and ff_cold_res_wcs
(`signoff sim crossings/taper_amp_crossings.toml startup_enable`, extracted
core, with the post rerun on the same data once its igcm tolerance was set).
The startup bench gave a final tail current within 0.0001% of the forced
operating point at every crossing, and the start-up branch drew 0.22% to 0.76%
of the reference.

The thinnest case is still slow, hot devices at 1.08 V with bcs resistors.
There the tails sit 160 mV below the model's Vdsat and the replica feed PMOS
218 mV below its own, gm1 rs falls to 0.95, and Sdd21 at 2 GHz is 6.76 dB. That
crossing runs in CI as signoff/taper_amp_crossing.toml, with Sdd21 at 2 and
6 GHz over 30 mismatch samples and common-mode mu with 0.3 nH in the vss
return. On the extracted core its lowest samples give 6.59 dB at 2 GHz and
6.73 dB at 6 GHz (`signoff run signoff/taper_amp_crossing.toml`), and its
common-mode mu with vss inductance is 0.50, with 0.71 at ff_hot_low_supply
(`signoff sim crossings/taper_amp_crossings.toml sparam_vss`, extracted), both
listed as unmet.
