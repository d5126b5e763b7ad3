* afe_lna differential gain in the front end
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
ac lin 1 100k 100k
let lna = (v(xdut.x1p)-v(xdut.x1n))/(v(inp)-v(inn))
let chain = (v(outp)-v(outn))/(v(inp)-v(inn))
let lna_gain_db = db(lna)
let chain_gain_db = db(chain)
let rest_gain_db = chain_gain_db - lna_gain_db
echo "lna_gain_db = $&lna_gain_db"
echo "rest_gain_db = $&rest_gain_db"
.endc
.end
