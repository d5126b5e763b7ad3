* athmr-afe input-referred noise at 100 kHz
.include ../spice/afe_analog.spice
.include board.inc
.include slow_state.inc
.param imbalance=0.0108 bridge_noise=0

* Signal in series with the positive bridge arm; the bridge itself is noiseless
vsig inp bp dc 0 ac 1
xdut vdd 0 en preset fast mid settle inp inn brg outp outn bgood afe_analog
cbgood bgood 0 50f

* Start the servo near its balance, since Newton cannot find it from zero
.nodeset v(xdut.vc)=0.5

.control
* Where Newton fails, settle the slow servo by a 10 ms pseudo-transient
optran 1 1 1 1u 10m 0
* One point at 100 kHz, since meas does not read a noise plot
noise v(outp,outn) vsig lin 1 100k 100k
setplot noise1
let vn_nv = inoise_spectrum*1e9
let vn_frequency = frequency
echo "vn_nv = $&vn_nv"
echo "vn_frequency_hz = $&vn_frequency"

* Density from 100 Hz to 10 MHz for the datasheet
* The single point above made no integrated plot, so this sweep's spectrum is noise2
noise v(outp,outn) vsig dec 10 100 10meg
setplot noise2
wrdata noise.dat inoise_spectrum
.endc
.end
