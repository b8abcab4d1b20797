* ==============================================================================
* core_gm.sp  Stage 1 transconductance of the core at its bias
* ==============================================================================

.include ../cells/ta_gate_net.spice

* supply through 0.5 ohm and 1 nH
vsupply supply 0 {vdd}
rfeed supply feed 0.5
lfeed feed vdd 1n

* enable high
ven en 0 {vdd}

* gates at vgcm through the terminations and the replica, as in ta_amp
rinp inp 0 50
rinn inn 0 50
xgate inp inn gatep gaten gatep gaten igcm 0 ta_gate_net

* stage 1 driven differentially, 1 V between the gates
vg1p g1p gatep dc 0 ac 0.5
vg1n g1n gaten dc 0 ac 0.5 180

* drains fed as in ta_amp: choke resistance beside the reverse termination
* The drain lines tie a side's drains together at DC, and 1 uF holds them at
* AC ground, so the drain current is the short-circuit current.
rchokep drainp vdd 12.6
rchoken drainn vdd 12.6
xrdp drainp vdd 0 rppd w=10u l=1.85u
xrdn drainn vdd 0 rppd w=10u l=1.85u
cdrainp drainp 0 1u
cdrainn drainn 0 1u
vd1p drainp d1p 0
vd1n drainn d1n 0

xdut g1p g1n gatep gaten gatep gaten d1p d1n drainp drainn drainp drainn igcm en vdd 0 ta_core

.control
op
let core_ma = -1000 * i(vsupply)
let drain1_v = v(d1p)
let vgcm_v = v(igcm)

* gm of one side, from the differential drain current
ac lin 1 10meg 10meg
let gm1_ms = 1000 * mag(i(vd1p) - i(vd1n))
print gm1_ms
print op1.core_ma op1.drain1_v op1.vgcm_v
.endc
.end
