* ==============================================================================
* attenuator_sp.sp  Balanced resistive pi between four 50 ohm ports
* ==============================================================================
.param rg=200 ra=150 rb=30 rc=300

* ports
v1 inp 0 dc 0 ac 1 portnum 1 z0 50
v2 inn 0 dc 0 ac 1 portnum 2 z0 50
v3 outp 0 dc 0 ac 1 portnum 3 z0 50
v4 outn 0 dc 0 ac 1 portnum 4 z0 50

* input shunts
rgip inp 0 {rg}
rgin inn 0 {rg}
ra inp inn {ra}

* series arms
rbp inp outp {rb}
rbn inn outn {rb}

* output shunts
rc outp outn {rc}
rgop outp 0 {rg}
rgon outn 0 {rg}

.control
set wr_singlescale
set wr_vecnames
sp dec 10 10meg 40g
wrdata sparam.dat s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
quit
.endc
.end
