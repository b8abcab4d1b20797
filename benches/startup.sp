* ==============================================================================
* startup.sp  Supply ramps of 100 ns and 100 us, enable tied to vdd
* ==============================================================================

.include ../cells/ta_amp.spice

* supply ramp through 0.5 ohm and 1 nH
vsupply supply 0 dc {vdd} pwl(0 0 100n {vdd})
rfeed supply feed 0.5
lfeed feed vdd 1n

* enable tied to vdd through 50 ohm
rtie vdd en 50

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

.save i(vsupply) v(supply) v(xdut.xcore.xbias_source)
+ v(xdut.d2p) v(xdut.d3p) v(xdut.doutp) v(xdut.d2n) v(xdut.d3n) v(xdut.doutn)
.control
op

* stage 3 tail current, from the drain line
* The core's devices are renumbered once it is extracted, so the tail current
* is taken from the drops on the line sections either side of the stage 3 taps.
let inner = @r.xdut.xldp2.rseries[resistance]
let outer = @r.xdut.xldp3.rseries[resistance]
let started = (v(xdut.d2p) - v(xdut.d3p)) / inner + (v(xdut.doutp) - v(xdut.d3p)) / outer
+ + (v(xdut.d2n) - v(xdut.d3n)) / inner + (v(xdut.doutn) - v(xdut.d3n)) / outer
let supply = v(supply)

* forced reference near its design point
* The constant-gm loop holds gm times rs near 1.1, so the drop on rs is the
* reference's overdrive less that of the K = 8 device: 0.14 V (ss_cold) to
* 0.25 V (ff_hot). A drop outside 0.1 to 0.35 V is another state.
let rs_drop = v(xdut.xcore.xbias_source)
print started rs_drop
if rs_drop lt 0.1 or rs_drop gt 0.35
  echo "forced operating point is not the design point: no figures"
else

* 100 ns ramp
* A 50 ps step limit, since the pairs' non-quasi-static charges stall
* ngspice at the ramp's end with long steps. The bias is read 100 ns after
* the ramp's end, past the slowest turn-on of the enable benches (66 ns).
tran 20p 200n 0 50p
let tail = (v(xdut.d2p) - v(xdut.d3p)) / op1.inner + (v(xdut.doutp) - v(xdut.d3p)) / op1.outer
+ + (v(xdut.d2n) - v(xdut.d3n)) / op1.inner + (v(xdut.doutn) - v(xdut.d3n)) / op1.outer
let last = length(tail) - 1
let fast_error = 100 * abs(tail[last] / op1.started - 1)

* 100 us ramp
* The supply moves 1.2 mV a 100 ns step, and the bias is read 10 us after
* the ramp's end.
alter @vsupply[pwl] = [ 0 0 100u $&op1.supply ]
tran 1n 110u 0 100n
meas tran ramp_midpoint_v find v(supply) at=50u
let tail = (v(xdut.d2p) - v(xdut.d3p)) / op1.inner + (v(xdut.doutp) - v(xdut.d3p)) / op1.outer
+ + (v(xdut.d2n) - v(xdut.d3n)) / op1.inner + (v(xdut.doutn) - v(xdut.d3n)) / op1.outer
let last = length(tail) - 1
let slow_error = 100 * abs(tail[last] / op1.started - 1)
let fast_error = tran1.fast_error
let bias_error_pct = fast_error
if slow_error gt fast_error
  let bias_error_pct = slow_error
end
print fast_error slow_error bias_error_pct

* power, once the bias is on
if bias_error_pct lt 30
  let power_mw = -1000 * v(supply)[last] * i(vsupply)[last]
  print power_mw
end
end
.endc
.end
