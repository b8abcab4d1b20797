* ==============================================================================
* sparam.sp  Four-port S-parameters of the amplifier, 10 MHz to 40 GHz
* ==============================================================================

.include ../cells/ta_amp.spice

* supply through 0.5 ohm and 1 nH
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n

* enable from a 50 ohm driver
ven enable 0 {vdd}
rdriver enable en 50

* ports, 50 ohm each
vp1 inp 0 dc 0 ac 1 portnum 1 z0 50
vp2 inn 0 dc 0 ac 0 portnum 2 z0 50
vp3 outp 0 dc 0 ac 0 portnum 3 z0 50
vp4 outn 0 dc 0 ac 0 portnum 4 z0 50

xdut inp inn outp outn en vdd 0 ta_amp

* sparse solver
* KLU runs the sweep in a third of the time with the same figures, with the
* shunt that it needs on the floating rppd bodies. The noise bench keeps the
* default solver: with KLU, ngspice 45 ends its .noise run without output.
.options klu rshunt=1e12

.control
set wr_singlescale
set wr_vecnames
sp dec 40 10meg 40g
wrdata sparam.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end
