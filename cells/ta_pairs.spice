* ==============================================================================
* ta_pairs.spice  Down-sized differential pairs, K = 2
* ==============================================================================
*
* Unit device: 20 um in ten 2 um fingers, L = 0.13 um, rfmode = 1, 76 uA/um at
* tt (1.5 mA). Each half is written unit by unit in the layout's ABBA order, so
* mismatch is drawn per finger as in the extracted core.
* Neutralisation devices have drain and source tied to the opposite drain. Their
* gates sit 0.06 to 0.27 V above that drain over the corners (stage 1 0.16 V at
* tt, 0.11 V at ss_cold, 0.27 V at ff_hot, bias bench on the schematic), short of
* inversion, and their two overlaps give 1.0 fF/um. Half the pair's width
* cancels the pair's Cgd (0.52 fF/um) for the differential mode.

* ------------------------------------------------------------------------------
* Unit, ten fingers
* ------------------------------------------------------------------------------
* The extracted layout is simulated one device a finger, which carries about a
* third more gate capacitance than one ng = 10 device, so the schematic is
* written the same way. Diffusion areas are the drawn stripes shared between
* neighbours, the end fingers holding the outer source stripe whole.
.subckt ta_unit d g s b
xf1  d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.39p pd=2.39u as=0.70p ps=4.70u rfmode=1
xf2  d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.39p pd=2.39u as=0.39p ps=2.39u rfmode=1
xf3  d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.39p pd=2.39u as=0.39p ps=2.39u rfmode=1
xf4  d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.39p pd=2.39u as=0.39p ps=2.39u rfmode=1
xf5  d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.39p pd=2.39u as=0.39p ps=2.39u rfmode=1
xf6  d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.39p pd=2.39u as=0.39p ps=2.39u rfmode=1
xf7  d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.39p pd=2.39u as=0.39p ps=2.39u rfmode=1
xf8  d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.39p pd=2.39u as=0.39p ps=2.39u rfmode=1
xf9  d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.39p pd=2.39u as=0.39p ps=2.39u rfmode=1
xf10 d g s b sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.39p pd=2.39u as=0.70p ps=4.70u rfmode=1
.ends ta_unit

* ------------------------------------------------------------------------------
* Stage 1: 160 um a side, 24 mA tail
* ------------------------------------------------------------------------------
.subckt ta_pair1 gp gn dp dn s vss
* ABBA ABBA ABBA ABBA
xa1 dp gp s vss ta_unit
xb1 dn gn s vss ta_unit
xb2 dn gn s vss ta_unit
xa2 dp gp s vss ta_unit
xa3 dp gp s vss ta_unit
xb3 dn gn s vss ta_unit
xb4 dn gn s vss ta_unit
xa4 dp gp s vss ta_unit
xa5 dp gp s vss ta_unit
xb5 dn gn s vss ta_unit
xb6 dn gn s vss ta_unit
xa6 dp gp s vss ta_unit
xa7 dp gp s vss ta_unit
xb7 dn gn s vss ta_unit
xb8 dn gn s vss ta_unit
xa8 dp gp s vss ta_unit

* neutralisation, 80 um a side
xnp1 dn gp dn vss ta_unit
xnp2 dn gp dn vss ta_unit
xnp3 dn gp dn vss ta_unit
xnp4 dn gp dn vss ta_unit
xnn1 dp gn dp vss ta_unit
xnn2 dp gn dp vss ta_unit
xnn3 dp gn dp vss ta_unit
xnn4 dp gn dp vss ta_unit
.ends ta_pair1

* ------------------------------------------------------------------------------
* Stage 2: 80 um a side, 12 mA tail
* ------------------------------------------------------------------------------
.subckt ta_pair2 gp gn dp dn s vss
* ABBA ABBA
xa1 dp gp s vss ta_unit
xb1 dn gn s vss ta_unit
xb2 dn gn s vss ta_unit
xa2 dp gp s vss ta_unit
xa3 dp gp s vss ta_unit
xb3 dn gn s vss ta_unit
xb4 dn gn s vss ta_unit
xa4 dp gp s vss ta_unit

* neutralisation, 40 um a side
xnp1 dn gp dn vss ta_unit
xnp2 dn gp dn vss ta_unit
xnn1 dp gn dp vss ta_unit
xnn2 dp gn dp vss ta_unit
.ends ta_pair2

* ------------------------------------------------------------------------------
* Stage 3: 40 um a side, 6 mA tail
* ------------------------------------------------------------------------------
.subckt ta_pair3 gp gn dp dn s vss
* ABBA
xa1 dp gp s vss ta_unit
xb1 dn gn s vss ta_unit
xb2 dn gn s vss ta_unit
xa2 dp gp s vss ta_unit

* neutralisation, 20 um a side
xnp1 dn gp dn vss ta_unit
xnn1 dp gn dp vss ta_unit
.ends ta_pair3
