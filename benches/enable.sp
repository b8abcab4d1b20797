* ==============================================================================
* enable.sp  Enable low, high, low, a 2 ns glitch, high
* ==============================================================================

.include ../cells/ta_amp.spice

* supply through 0.5 ohm and 1 nH
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n

* enable sequence, 100 ps edges, from a 50 ohm driver
ven enable 0 pwl(0 0 5n 0 5.1n {vdd} 75n {vdd} 75.1n 0 135n 0 135.1n {vdd} 137n {vdd} 137.1n 0
+ 157n 0 157.1n {vdd})
rdriver enable en 50

* source and load, 50 ohm a side
rsourcep inp 0 50
rsourcen inn 0 50
rloadp outp 0 50
rloadn outn 0 50

xdut inp inn outp outn en vdd 0 ta_amp

.save v(en) i(vsupply)
.control
set wr_singlescale
set wr_vecnames
* A 10 ps step limit: with 20 ps the pairs' non-quasi-static charges stall
* ngspice (timestep too small) as the tails turn off at ff, -40 C, 1.32 V
* with wcs passives.
tran 10p 267n 0 10p
let en = v(en)
let isupply = -i(vsupply)
wrdata enable.dat en isupply
.endc
.end
