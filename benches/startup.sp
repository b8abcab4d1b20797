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
.nodeset v(xdut.xcore.xbias.nb)=0.65 v(xdut.xcore.xbias.pb)={vdd-0.55}

.save i(vsupply) v(supply) v(xdut.xcore.xbias.source)
+ @n.xdut.xcore.xtails.xtail3.nsg13_lv_nmos[ids]
+ @n.xdut.xcore.xbias.xref1.nsg13_lv_nmos[ids] @n.xdut.xcore.xbias.xref1.nsg13_lv_nmos[gm]
+ @n.xdut.xcore.xbias.xinject.nsg13_lv_nmos[ids] @n.xdut.xcore.xbias.xpullup.nsg13_lv_pmos[ids]
.control
op

* forced reference near its design point
* The constant-gm loop holds gm times rs, not the current, which moves from
* 0.65 to 1.55 times typical over the corners. gm1 rs is 0.87 at typical.
let started = @n.xdut.xcore.xtails.xtail3.nsg13_lv_nmos[ids]
let supply = v(supply)
let rs = v(xdut.xcore.xbias.source) / @n.xdut.xcore.xbias.xref1.nsg13_lv_nmos[ids]
let gmrs = @n.xdut.xcore.xbias.xref1.nsg13_lv_nmos[gm] * rs
print started gmrs
if abs(gmrs / 0.87 - 1) gt 0.3
  echo "forced operating point is not the design point: no figures"
else

* 100 ns ramp
* A 10 ps step limit, since the pairs' non-quasi-static charges stall
* ngspice at the ramp's end with longer steps.
tran 10p 600n 0 10p
let tail = @n.xdut.xcore.xtails.xtail3.nsg13_lv_nmos[ids]
let last = length(tail) - 1
let fast_error = 100 * abs(tail[last] / op1.started - 1)

* 100 us ramp
alter @vsupply[pwl] = [ 0 0 100u $&op1.supply ]
tran 1n 140u 0 20n
meas tran ramp_midpoint_v find v(supply) at=50u
let tail = @n.xdut.xcore.xtails.xtail3.nsg13_lv_nmos[ids]
let last = length(tail) - 1
let slow_error = 100 * abs(tail[last] / op1.started - 1)
let fast_error = tran1.fast_error
let bias_error_pct = fast_error
if slow_error gt fast_error
  let bias_error_pct = slow_error
end
let branch = abs(@n.xdut.xcore.xbias.xinject.nsg13_lv_nmos[ids]) + abs(@n.xdut.xcore.xbias.xpullup.nsg13_lv_pmos[ids])
let startup_branch_pct = 100 * branch[last] / @n.xdut.xcore.xbias.xref1.nsg13_lv_nmos[ids][last]
print fast_error slow_error bias_error_pct startup_branch_pct

* power, once the bias is on
if bias_error_pct lt 30
  let power_mw = -1000 * v(supply)[last] * i(vsupply)[last]
  print power_mw
end
end
.endc
.end
