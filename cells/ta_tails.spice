* ==============================================================================
* ta_tails.spice  Tail mirror, 4:2:1, input at the tails' drain voltage
* ==============================================================================

.subckt ta_tails s1 s2 s3 vgcm bias vss

* input stack
* The copy sits on vgcm at the pairs' density, so the input device sees the
* tails' own drain voltage and the ratio holds even where the tails leave
* saturation (slow, hot corners).
* Ten fingers of 2.16 um, 8% wider than a pair unit. The copy's drain sits on
* the tail gate, 0.4 V below the pairs' drains, and DIBL would otherwise
* raise its Vgs by 10 mV, which the tails' near-linear region turns into 4%.
xcopy bias vgcm input vss sg13_lv_nmos w=21.6u l=0.13u ng=10 rfmode=1
* five fingers of the tail unit, 1/4 of stage 3
xinput input bias vss vss sg13_lv_nmos w=36u l=0.3u ng=5

* tails, 144 um unit in 7.2 um fingers, 38 uA/um at 0.17 V
* L = 0.3 um gives more current at 0.6 V than 0.13 um (reverse short-channel effect)
xtail3 s3 bias vss vss sg13_lv_nmos w=144u l=0.3u ng=20
xtail2a s2 bias vss vss sg13_lv_nmos w=144u l=0.3u ng=20
xtail2b s2 bias vss vss sg13_lv_nmos w=144u l=0.3u ng=20
xtail1a s1 bias vss vss sg13_lv_nmos w=144u l=0.3u ng=20
xtail1b s1 bias vss vss sg13_lv_nmos w=144u l=0.3u ng=20
xtail1c s1 bias vss vss sg13_lv_nmos w=144u l=0.3u ng=20
xtail1d s1 bias vss vss sg13_lv_nmos w=144u l=0.3u ng=20
.ends ta_tails
