* ==============================================================================
* cm_pulse.sp  Common-mode current pulse into both inputs
* ==============================================================================

.include ../cells/ta_amp.spice

* supply through 0.5 ohm and 1 nH
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n

* enabled from the start
ven enable 0 {vdd}
rdriver enable en 50

* 2 mA, 60 ps pulse on both inputs beside the 50 ohm sources
ipulsep 0 inp pulse(0 2m 1n 20p 20p 60p)
ipulsen 0 inn pulse(0 2m 1n 20p 20p 60p)
rsourcep inp 0 50
rsourcen inn 0 50

rloadp outp 0 50
rloadn outn 0 50

xdut inp inn outp outn en vdd 0 ta_amp

* sparse solver, with the shunt that KLU needs on the floating rppd bodies
.options klu rshunt=1e12

.save v(outp) v(outn)
.control
set wr_singlescale
set wr_vecnames
tran 1p 6n 0 2p
let vcm = (v(outp) + v(outn)) / 2
wrdata cm_pulse.dat vcm
.endc
.end
