* ==============================================================================
* ta_bias.spice  Constant-gm reference, start-up and enable
* ==============================================================================

.subckt ta_bias bias igcm en vdd vss

* beta multiplier, K = 4
* The NMOS are two-finger copies of the pair device at the pairs' density, so
* the reference holds the pairs' gm, not a long-channel gm, to 1/rs.
xref1 nb nb vss vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xref2a pb nb source vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xref2b pb nb source vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xref2c pb nb source vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
xref2d pb nb source vss sg13_lv_nmos w=4u l=0.13u ng=2 rfmode=1
* 473 ohm, for 0.27 mA and 67 uA/um at tt
xrs source vss vss rppd w=1u l=1.55u

* PMOS mirror, 0.27 mA a unit
* 48 um at L = 0.5 um, 5.6 uA/um. The replica feed leaves saturation at
* 1.08 V but still delivers 1 mA with 0.18 V across it at ss_hot.
xmirror1 pb pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xmirror2 nb pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8

* outputs
* tail mirror input, five units
xtailfeed1 bias pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xtailfeed2 bias pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xtailfeed3 bias pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xtailfeed4 bias pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xtailfeed5 bias pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
* replica feed, five units
xfeed1 igcm pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xfeed2 igcm pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xfeed3 igcm pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xfeed4 igcm pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8
xfeed5 igcm pb vdd vdd sg13_lv_pmos w=48u l=0.5u ng=8

* start-up
* The weak pull-up loses to the sense device once nb reaches about 0.45 V,
* so the injector is off in normal operation.
xpullup kick enb vdd vdd sg13_lv_pmos w=0.3u l=8u
xsense kick nb vss vss sg13_lv_nmos w=1u l=0.13u
xclear kick enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xinject pb kick vss vss sg13_lv_nmos w=1u l=0.13u

* enable
xinvp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u
xoffp pb en vdd vdd sg13_lv_pmos w=2u l=0.13u
xoffn nb enb vss vss sg13_lv_nmos w=2u l=0.13u
xoffb bias enb vss vss sg13_lv_nmos w=4u l=0.13u
.ends ta_bias
