* ==============================================================================
* function.sp  Enable, then a -30 dBm 6 GHz tone through the amplifier
* ==============================================================================

.include ../cells/ta_amp.spice

* supply through 0.5 ohm and 1 nH
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n

* enable rises at 2 ns in 100 ps, from a 50 ohm driver
ven enable 0 pwl(0 0 2n 0 2.1n {vdd})
rdriver enable en 50

* -30 dBm available, 28.3 mV open-circuit differential
vtone drive 0 sin(0 28.28m 6g)
etonep sourcep 0 drive 0 0.5
etonen sourcen 0 drive 0 -0.5
rsourcep sourcep inp 50
rsourcen sourcen inn 50

rloadp outp 0 50
rloadn outn 0 50

xdut inp inn outp outn en vdd 0 ta_amp

* sparse solver, with the shunt that KLU needs on the floating rppd bodies
.options klu rshunt=1e12

.save v(en) v(sourcep) v(sourcen) v(outp) v(outn) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
* A 15 ps step limit gives the amplitude fits 11 points a 6 GHz period. The
* run ends 118 ns after the en edge, past the turn-on row's 100 ns and the
* 10 ns gain window.
tran 2p 120n 0 15p
let en = v(en)
let isupply = -i(vsupply)
let vsource = v(sourcep) - v(sourcen)
let vout = v(outp) - v(outn)
wrdata function.dat en isupply vsource vout
.endc
.end
