* ==============================================================================
* ta_inductors.spice  Lumped line inductors and supply chokes
* ==============================================================================

* line inductor, Q = 10 at 10 GHz
.subckt ta_line_inductor a b l=100p
lseries a mid {l}
rseries mid b {6.2832e10*l/10}
.ends ta_line_inductor

* choke, 40 nH, Q = 20 at 1 GHz
.subckt ta_choke a b
lseries a mid 40n
rseries mid b 12.6
.ends ta_choke
