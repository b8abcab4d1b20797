* ==============================================================================
* startup_enable.sp  Supply ramp of 100 us with enable low, then enable
* ==============================================================================

.include ../cells/ta_amp.spice

* supply ramp through 0.5 ohm and 1 nH
vsupply supply 0 dc {vdd} pwl(0 0 100u {vdd})
rfeed supply feed 0.5
lfeed feed vdd 1n

* enable low through the ramp, rising at 105 us in 100 ps, from a 50 ohm driver
* The dc value of both sources serves the forced operating point alone.
ven enable 0 dc {vdd} pwl(0 0 105u 0 105.0001u {vdd})
rdriver enable en 50

* source and load, 50 ohm a side
rsourcep inp 0 50
rsourcen inn 0 50
rloadp outp 0 50
rloadn outn 0 50

xdut inp inn outp outn en vdd 0 ta_amp

* reference forced on for the operating point
.nodeset v(xdut.xcore.xbias.nb)=0.65 v(xdut.xcore.xbias.pb)={vdd-0.55}

.save i(vsupply) v(vdd) v(en) v(xdut.xcore.xbias.source)
+ v(xdut.d2p) v(xdut.d3p) v(xdut.doutp) v(xdut.d2n) v(xdut.d3n) v(xdut.doutn)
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

* forced reference near its design point
* Guard of the startup bench, on the drop across rs.
let rs_drop = v(xdut.xcore.xbias.source)
print started rs_drop
if rs_drop lt 0.1 or rs_drop gt 0.35
  echo "forced operating point is not the design point: no figures"
else

* ramp in coarse steps, 10 ps after the en edge
* With en low the bias is off, so the ramp runs without the tstep limit.
* The run pauses just before the en edge and resumes with it, since the
* pairs' non-quasi-static charges stall ngspice as the tails turn on with
* longer steps. The resume takes the step limit afresh from nostepsizelimit.
set nostepsizelimit
stop when time > 104.99u
tran 10p 105.2u
unset nostepsizelimit
delete all
resume

let en = v(en)
let supply = v(vdd)
let isupply = -i(vsupply)
let tail = (v(xdut.d2p) - v(xdut.d3p)) / op1.inner + (v(xdut.doutp) - v(xdut.d3p)) / op1.outer
+ + (v(xdut.d2n) - v(xdut.d3n)) / op1.inner + (v(xdut.doutn) - v(xdut.d3n)) / op1.outer
let tail_forced = 0 * tail + op1.started
wrdata startup_enable.dat en supply isupply tail tail_forced
end
.endc
.end
