* ==============================================================================
* ta_gate_net.spice  Input couplings, gate terminations, vgcm replica
* ==============================================================================

.subckt ta_gate_net inp inn ginp ginn gendp gendn igcm vss

* input couplings, 10 pF
xcinp1 ginp inp cap_cmim w=57.7u l=57.7u
xcinp2 ginp inp cap_cmim w=57.7u l=57.7u
xcinn1 ginn inn cap_cmim w=57.7u l=57.7u
xcinn2 ginn inn cap_cmim w=57.7u l=57.7u

* gate terminations, 50 ohm
xrgp gendp igcm vss rppd w=10u l=1.65u
xrgn gendn igcm vss rppd w=10u l=1.65u

* replica
* One pair unit at the pairs' density: vgcm is one pair Vgs above the
* drop on rz, which is the tails' drain voltage.
xreplica igcm igcm level vss sg13_lv_nmos w=20u l=0.13u ng=10 rfmode=1
* 280 ohm, 0.3 V at 1.1 mA, which lifts vgcm and with it the tails'
* drains. Less leaves the common mode unstable with 0.3 nH in vss at ss_hot.
* At 1.08 V the replica feed works below its Vdsat and vgcm follows the
* supply rather than rz.
xrz level vss vss rppd w=4u l=4.0u

* vgcm decoupling, 20 pF
xdecouple1 igcm vss cap_cmim w=57.7u l=57.7u
xdecouple2 igcm vss cap_cmim w=57.7u l=57.7u
xdecouple3 igcm vss cap_cmim w=57.7u l=57.7u
xdecouple4 igcm vss cap_cmim w=57.7u l=57.7u
.ends ta_gate_net
