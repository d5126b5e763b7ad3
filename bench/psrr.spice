* athmr-afe supply rejection, 1 kHz to 1 MHz
.include ../spice/afe_analog.spice
.include board.inc
.include slow_state.inc
.param imbalance=0.0108 bridge_noise=1

vsig inp bp dc 0 ac 1
xdut vdd 0 en preset fast mid settle inp inn brg outp outn bgood afe_analog
cbgood bgood 0 50f

* Start the servo near its balance, since Newton cannot find it from zero
.nodeset v(xdut.vc)=0.5

.control
* Where Newton fails, settle the slow servo by a 10 ms pseudo-transient
optran 1 1 1 1u 10m 0
* Differential gain from the bridge
ac dec 20 100 10meg
let signal = db(v(outp)-v(outn))
meas ac gain_db find signal at=100k

* Gain from the rail to the differential output
alter vsig acmag=0
alter vsupply acmag=1
ac dec 20 100 10meg
let rejection = ac1.signal - db(v(outp)-v(outn))
wrdata psrr.dat rejection
meas ac psrr_db min rejection from=1k to=1meg
.endc
.end
