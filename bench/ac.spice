* athmr-afe gain, bandwidth and high-pass corner
.include ../spice/afe_analog.spice
.include board.inc
.include slow_state.inc
.param imbalance=0.0108 bridge_noise=1

* Signal in series with the positive bridge arm
vsig inp bp dc 0 ac 1
xdut vdd 0 en preset fast mid settle inp inn brg outp outn bgood afe_analog
cbgood bgood 0 50f

* Start the servo near its balance, since Newton cannot find it from zero
.nodeset v(xdut.vc)=0.5

.control
* Where Newton fails, settle the slow servo by a 10 ms pseudo-transient
optran 1 1 1 1u 10m 0
ac dec 40 10 100meg
let gain = db(v(outp)-v(outn))
let phase = 180/pi*cph(v(outp)-v(outn))
wrdata ac.dat gain phase
meas ac gain_db find gain at=100k
let corner = gain_db - 3
meas ac f_high when gain=$&corner fall=last
meas ac f_low when gain=$&corner rise=1
let f3db_mhz = f_high/1e6
let fhp_hz = f_low
echo "f3db_mhz = $&f3db_mhz"
echo "fhp_hz = $&fhp_hz"
.endc
.end
