* ==============================================================================
* attenuator_noise.sp  Matched pi attenuator into a noiseless load
* ==============================================================================
.param loss_db=6
.param k={10**(loss_db/20)}
.param rshunt={50*(k+1)/(k-1)} rseries={50*(k*k-1)/(2*k)}

* 290 K, the noise figure reference temperature
.temp 16.85

* differential source, 50 ohm a side
vs sp sn dc 0 ac 1
rsp sp inp 50
rsn sn inn 50

* attenuator a side
r1p inp 0 {rshunt}
r1n inn 0 {rshunt}
r2p inp outp {rseries}
r2n inn outn {rseries}
r3p outp 0 {rshunt}
r3n outn 0 {rshunt}

* noiseless load
rlp outp 0 50 noisy=0
rln outn 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vs dec 10 1g 20g
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
quit
.endc
.end
