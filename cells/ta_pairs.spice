* ==============================================================================
* ta_pairs.spice  Down-sized differential pairs, K = 2
* ==============================================================================
*
* Unit device: 20 um in ten 2 um fingers, L = 0.13 um, rfmode = 1, 69 uA/um at
* tt (1.4 mA). Each half is written instance by instance in the layout's ABBA
* order, so mismatch is drawn per instance.
* Neutralisation devices have drain and source tied to the opposite drain. Held
* off (Vgs near -0.1 V), their two overlaps give 1.0 fF/um, so half the pair's
* width cancels the pair's Cgd (0.52 fF/um) for the differential mode.

* ------------------------------------------------------------------------------
* Stage 1: 160 um a side, 22 mA tail
* ------------------------------------------------------------------------------
.subckt ta_pair1 gp gn dp dn s vss
* ABBA ABBA ABBA ABBA
xa1 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb1 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb2 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xa2 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xa3 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb3 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb4 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xa4 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xa5 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb5 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb6 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xa6 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xa7 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb7 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb8 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xa8 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1

* neutralisation, 80 um a side
xnp1 dn gp dn vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xnp2 dn gp dn vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xnp3 dn gp dn vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xnp4 dn gp dn vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xnn1 dp gn dp vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xnn2 dp gn dp vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xnn3 dp gn dp vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xnn4 dp gn dp vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
.ends ta_pair1

* ------------------------------------------------------------------------------
* Stage 2: 80 um a side, 11 mA tail
* ------------------------------------------------------------------------------
.subckt ta_pair2 gp gn dp dn s vss
* ABBA ABBA
xa1 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb1 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb2 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xa2 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xa3 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb3 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb4 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xa4 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1

* neutralisation, 40 um a side
xnp1 dn gp dn vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xnp2 dn gp dn vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xnn1 dp gn dp vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xnn2 dp gn dp vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
.ends ta_pair2

* ------------------------------------------------------------------------------
* Stage 3: 40 um a side, 5.5 mA tail
* ------------------------------------------------------------------------------
.subckt ta_pair3 gp gn dp dn s vss
* ABBA
xa1 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb1 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xb2 dn gn s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xa2 dp gp s vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1

* neutralisation, 20 um a side
xnp1 dn gp dn vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
xnn1 dp gn dp vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
.ends ta_pair3
