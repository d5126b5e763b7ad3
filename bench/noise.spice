* athmr-afe input-referred noise at 100 kHz
.include ../spice/afe_analog.spice
.include board.inc
.include slow_state.inc
.param imbalance=0.01 bridge_noise=0

* Signal in series with the positive bridge arm; the bridge itself is noiseless
vsig inp bp dc 0 ac 1
xdut vdd 0 en preset fast mid inp inn brg outp outn afe_analog

.control
noise v(outp,outn) vsig dec 20 1k 1meg
setplot noise1
meas noise vn find inoise_spectrum at=100k
let vn_nv = vn*1e9
echo "vn_nv = $&vn_nv"
.endc
.end
