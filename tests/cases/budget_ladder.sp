* ==============================================================================
* budget_ladder.sp  Ideal-element half circuit of the down-sized line
* ==============================================================================

* stages
.param gm1=60m   cgs1=180f cgd1=65f   cn1=62f   cdb1=85f gds1=3m    rg1=6
.param gm2=30m   cgs2=92f  cgd2=33f   cn2=31f   cdb2=44f gds2=1.5m  rg2=12
.param gm3=15.5m cgs3=47f  cgd3=16.5f cn3=15.5f cdb3=23f gds3=0.78m rg3=24

* lines, full sections and tap loads
.param lg1=979p lg2=490p lg3=245p
.param ld1=1070p ld2=535p ld3=268p
.param tg1=10f  tg2=10f  tg3=10f
.param td1=84.6f td2=48.3f td3=28.9f
.param q=10 fq=10g

* terminations
.param rs=50 rgt=50 rrev=56 rl=50

* ------------------------------------------------------------------------------
* Line inductor, series R for Q at fq when r = 1
* ------------------------------------------------------------------------------
* A zero resistor draws a warning, so each switched resistor keeps 1 uohm.
.subckt budget_inductor a b l=100p r=0
lseries a mid {l}
rseries mid b {r*6.283185307*fq*l/q + 1e-6}
.ends budget_inductor

* ------------------------------------------------------------------------------
* Stage: rg when gate = 1, gds when out = 1, residual bridge when c = 1
* ------------------------------------------------------------------------------
.subckt budget_stage g d gm=1m cgs=1f cgd=1f cn=0 cdb=1f gds=0 rg=0 tg=0 td=0 gate=0 out=0
+ c=0
* rg sits before Cgs alone, as in the model's gm cell
rgate g gi {gate*rg + 1e-6}
cgsi gi 0 {cgs}
cgate g 0 {cgd + cn - c*(cgd - cn)}
ctapg g 0 {tg}
* sinks current as the pair does, so S21 is -2 v(out)
gdrain d 0 gi 0 {gm}
gout d 0 d 0 {out*gds}
cdrain d 0 {cdb + cgd + cn - c*(cgd - cn)}
ctapd d 0 {td}
cbridge g d {c*(cgd - cn)}
.ends budget_stage

* ------------------------------------------------------------------------------
* Half circuit, half-sections at both ends
* ------------------------------------------------------------------------------
.subckt budget_half gin gend din dout r=0 gate=0 out=0 c=0
xlg0 gin g1 budget_inductor l={lg1/2} r={r}
xlg1 g1 g2 budget_inductor l={(lg1+lg2)/2} r={r}
xlg2 g2 g3 budget_inductor l={(lg2+lg3)/2} r={r}
xlg3 g3 gend budget_inductor l={lg3/2} r={r}
xld0 din d1 budget_inductor l={ld1/2} r={r}
xld1 d1 d2 budget_inductor l={(ld1+ld2)/2} r={r}
xld2 d2 d3 budget_inductor l={(ld2+ld3)/2} r={r}
xld3 d3 dout budget_inductor l={ld3/2} r={r}
xs1 g1 d1 budget_stage gm={gm1} cgs={cgs1} cgd={cgd1} cn={cn1} cdb={cdb1} gds={gds1} rg={rg1}
+ tg={tg1} td={td1} gate={gate} out={out} c={c}
xs2 g2 d2 budget_stage gm={gm2} cgs={cgs2} cgd={cgd2} cn={cn2} cdb={cdb2} gds={gds2} rg={rg2}
+ tg={tg2} td={td2} gate={gate} out={out} c={c}
xs3 g3 d3 budget_stage gm={gm3} cgs={cgs3} cgd={cgd3} cn={cn3} cdb={cdb3} gds={gds3} rg={rg3}
+ tg={tg3} td={td3} gate={gate} out={out} c={c}
.ends budget_half

* source
vs s 0 dc 0 ac 1

* ideal
rs1 s gin1 {rs}
xhalf1 gin1 gend1 din1 dout1 budget_half r=0 gate=0 out=0 c=0
rgt1 gend1 0 {rgt}
rrev1 din1 0 {rrev}
rl1 dout1 0 {rl}

* lossy lines
rs2 s gin2 {rs}
xhalf2 gin2 gend2 din2 dout2 budget_half r=1 gate=0 out=0 c=0
rgt2 gend2 0 {rgt}
rrev2 din2 0 {rrev}
rl2 dout2 0 {rl}

* lossy lines and devices
rs3 s gin3 {rs}
xhalf3 gin3 gend3 din3 dout3 budget_half r=1 gate=1 out=1 c=0
rgt3 gend3 0 {rgt}
rrev3 din3 0 {rrev}
rl3 dout3 0 {rl}

* residual Cgd bridge
rs4 s gin4 {rs}
xhalf4 gin4 gend4 din4 dout4 budget_half r=1 gate=1 out=1 c=1
rgt4 gend4 0 {rgt}
rrev4 din4 0 {rrev}
rl4 dout4 0 {rl}

* outside the expression
* Couplings with their 60 fF bottom plates and routing, line-end wire loads
* and the choke, as in the amplifier top. The gate termination's vgcm and
* the reverse termination's vdd are taken as ideal grounds.
rs5 s in5 {rs}
cplate5i in5 0 60f
ccouple5i in5 gin5 10p
cend5gi gin5 0 15f
xhalf5 gin5 gend5 din5 dout5 budget_half r=1 gate=1 out=1 c=1
cend5ge gend5 0 10f
rgt5 gend5 0 {rgt}
cend5di din5 0 10f
rrev5 din5 0 {rrev}
cend5do dout5 0 15f
lchoke5 dout5 choke5 40n
rchoke5 choke5 0 12.6
ccouple5o dout5 out5 10p
cplate5o out5 0 60f
rl5 out5 0 {rl}

* gds alone
rs6 s gin6 {rs}
xhalf6 gin6 gend6 din6 dout6 budget_half r=1 gate=0 out=1 c=0
rgt6 gend6 0 {rgt}
rrev6 din6 0 {rrev}
rl6 dout6 0 {rl}

* rg alone
rs7 s gin7 {rs}
xhalf7 gin7 gend7 din7 dout7 budget_half r=1 gate=1 out=0 c=0
rgt7 gend7 0 {rgt}
rrev7 din7 0 {rrev}
rl7 dout7 0 {rl}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac lin 12 1g 12g
wrdata ladder.dat v(dout1) v(dout2) v(dout3) v(dout4) v(out5) v(dout6) v(dout7)
quit
.endc
.end
