* ==============================================================================
* enable.sp  Enable high, low, a 2 ns glitch, high
* ==============================================================================

.include ../cells/ta_amp.spice

* supply through 0.5 ohm and 1 nH
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n

* enable sequence, 100 ps edges, from a 50 ohm driver
* The run starts from the started operating point with en high, so the first
* falling edge turns off a fully biased amplifier at every corner.
ven enable 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 65n 0 65.1n {vdd} 67n {vdd} 67.1n 0
+ 87n 0 87.1n {vdd})
rdriver enable en 50

* source and load, 50 ohm a side
rsourcep inp 0 50
rsourcen inn 0 50
rloadp outp 0 50
rloadn outn 0 50

xdut inp inn outp outn en vdd 0 ta_amp

* reference forced on for the operating point
.nodeset v(xdut.xcore.xbias_nb)=0.65 v(xdut.xcore.xbias_pb)={vdd-0.55}

* sparse solver
* KLU runs the extracted core about twice as fast as the default solver. It
* stops at the first step on the floating rppd body nets unless every node
* has a shunt, and 1 Tohm moves no bias current that the benches read.
.options klu rshunt=1e12

.save v(en) i(vsupply) v(xdut.xcore.xbias_source)
.control
set wr_singlescale
set wr_vecnames
op

* forced reference near its design point
* Guard of the startup bench, on the drop across rs. Without it the run would
* turn off an amplifier that was never on, and the post finds no enable.dat.
let rs_drop = v(xdut.xcore.xbias_source)
print rs_drop
if rs_drop lt 0.1 or rs_drop gt 0.35
  echo "forced operating point is not the design point: no figures"
else

* A 20 ps step limit: with longer steps the pairs' non-quasi-static charges
* stall ngspice (timestep too small) as the tails turn off.
tran 10p 197n 0 20p
let en = v(en)
let isupply = -i(vsupply)
wrdata enable.dat en isupply
end
.endc
.end
