* ==============================================================================
* startup_enable.sp  Supply ramp of 100 us with enable low, then enable
* ==============================================================================

.include ../cells/ta_amp.spice

* supply ramp through 0.5 ohm and 1 nH
vsupply supply 0 dc {vdd} pwl(0 0 100u {vdd})
rfeed supply feed 0.5
lfeed feed vdd 1n

* enable low through the ramp, from a 50 ohm driver
* The dc value of both sources serves the forced operating point alone. The
* pwl has three points so that the restart's alter can give it its edge.
ven enable 0 dc {vdd} pwl(0 0 105u 0 106u 0)
rdriver enable en 50

* source and load, 50 ohm a side
rsourcep inp 0 50
rsourcen inn 0 50
rloadp outp 0 50
rloadn outn 0 50

xdut inp inn outp outn en vdd 0 ta_amp

* reference forced on for the operating point
.nodeset v(xdut.xcore.xbias_nb)=0.65 v(xdut.xcore.xbias_pb)={vdd-0.55}

* sparse solver, with the shunt that KLU needs on the floating rppd bodies
.options klu rshunt=1e12

.save i(vsupply) v(supply) v(vdd) v(en) v(xdut.xcore.xbias_source)
+ v(xdut.d2p) v(xdut.d3p) v(xdut.doutp) v(xdut.d2n) v(xdut.d3n) v(xdut.doutn)
+ v(xdut.xcore.xbias_pb) v(xdut.xcore.xbias_nb) v(xdut.xcore.xbias_kick)
+ v(xdut.xcore.bias) v(xdut.igcm)
.control
set wr_singlescale
set wr_vecnames
op

* stage 3 tail current, from the drain line
* As in the startup bench, the drops on the line sections either side of the
* stage 3 taps give the tail current on the extracted core too.
let inner = @r.xdut.xldp2.rseries[resistance]
let outer = @r.xdut.xldp3.rseries[resistance]
let started = (v(xdut.d2p) - v(xdut.d3p)) / inner + (v(xdut.doutp) - v(xdut.d3p)) / outer
+ + (v(xdut.d2n) - v(xdut.d3n)) / inner + (v(xdut.doutn) - v(xdut.d3n)) / outer
let supply = v(supply)

* forced reference near its design point
* Guard of the startup bench, on the drop across rs.
let rs_drop = v(xdut.xcore.xbias_source)
print started rs_drop
if rs_drop lt 0.1 or rs_drop gt 0.35
  echo "forced operating point is not the design point: no figures"
else

* 100 us ramp with en low
* With en low the bias is off, so the ramp runs without the tstep limit.
set nostepsizelimit
tran 100n 105u
let en = v(en)
let supply = v(vdd)
let pb = v(xdut.xcore.xbias_pb)
let nb = v(xdut.xcore.xbias_nb)
let kick = v(xdut.xcore.xbias_kick)
let bias = v(xdut.xcore.bias)
let igcm = v(xdut.igcm)
wrdata startup_enable_ramp.dat en supply pb nb kick bias igcm
unset nostepsizelimit

* en raised from the state the ramp left, in 50 ps steps
* The pairs' non-quasi-static charges stall ngspice as the tails turn on
* with longer steps, and resuming the ramp's run with short steps stalled it
* too (ff_hot). The run ends 120 ns after the edge, past the turn-on row's
* 100 ns and its 2 ns final window. So the run restarts from the operating point at full supply
* with en low, and the post checks that this is the state the ramp left.
alter @vsupply[pwl] = [ 0 $&op1.supply 1 $&op1.supply ]
alter @ven[pwl] = [ 0 0 5n 0 5.1n $&op1.supply ]
tran 10p 125n 0 50p
let en = v(en)
let supply = v(vdd)
let isupply = -i(vsupply)
let tail = (v(xdut.d2p) - v(xdut.d3p)) / op1.inner + (v(xdut.doutp) - v(xdut.d3p)) / op1.outer
+ + (v(xdut.d2n) - v(xdut.d3n)) / op1.inner + (v(xdut.doutn) - v(xdut.d3n)) / op1.outer
let tail_forced = 0 * tail + op1.started
let pb = v(xdut.xcore.xbias_pb)
let nb = v(xdut.xcore.xbias_nb)
let kick = v(xdut.xcore.xbias_kick)
let bias = v(xdut.xcore.bias)
let igcm = v(xdut.igcm)
wrdata startup_enable.dat en supply isupply tail tail_forced pb nb kick bias igcm
end
.endc
.end
