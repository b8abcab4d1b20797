# Corner crossings

## 1. Runs

The corners of the sign-off configuration move process, supply, temperature and
the passive corners together. The crossings below pull them apart, as the
specification's ranges allow. They were run once, outside CI, with
`make crossings` (crossings/taper_amp_crossings.toml), on the schematic with
estimated wire loads. The crossings are listed in the table below.

| Crossing | Process | vdd (V) | Temperature (C) | rppd, cap_cmim |
|---|---|---|---|---|
| ss_hot_res_bcs | ss | 1.08 | 125 | bcs |
| ff_hot_low_supply | ff | 1.08 | 125 | bcs |
| ss_cold_high_supply | ss | 1.32 | -40 | wcs |
| tt_passives_wcs | tt | 1.2 | 27 | wcs |
| tt_passives_bcs | tt | 1.2 | 27 | bcs |
| ff_cold_res_wcs | ff | 1.32 | -40 | wcs |

## 2. Results

Every binding row held at every crossing. The main figures are given in the
table below.

| Crossing | Sdd21 2 GHz (dB) | Ripple (dB) | Slope (dB) | Gain, 6 GHz tone (dB) | NF (dB) | Stage 1 drain (V) | Tail ratio (%) | Turn-on (ns) | Start-up error (%) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot_res_bcs | 6.19 | 0.88 | +0.83 | 6.52 | 5.62 | 0.87 | 3.00 | 43 | 0.001 |
| ff_hot_low_supply | 7.21 | 0.83 | +0.73 | 7.58 | 5.36 | 0.82 | 1.13 | 33 | 0.000 |
| ss_cold_high_supply | 8.99 | 0.94 | -0.85 | 8.40 | 3.72 | 1.13 | 1.23 | 38 | 0.000 |
| tt_passives_wcs | 8.58 | 0.89 | -0.79 | 8.03 | 4.43 | 1.00 | 1.62 | 41 | 0.000 |
| tt_passives_bcs | 8.20 | 0.79 | +0.71 | 8.58 | 4.39 | 0.96 | 0.80 | 35 | 0.000 |
| ff_cold_res_wcs | 9.68 | 1.00 | -0.89 | 9.07 | 3.64 | 1.10 | 1.92 | 35 | 0.002 |

The resistor corner alone tilts the band by -0.79 dB (wcs) and +0.71 dB (bcs)
at 12 GHz, against 1 dB budgeted for each extreme. The thinnest case is slow,
hot devices at 1.08 V with bcs resistors. There the stage 1 pair keeps 463 mV
of Vds above the model's Vdsat and Sdd21 at 2 GHz is 6.19 dB, while the tail
ratio error reaches 3.0% and the replica feed PMOS sits 145 mV below its
Vdsat. The off current reaches 27 uA at ff_hot_low_supply, all of it leakage.
