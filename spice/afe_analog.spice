* afe_analog signal chain, servo and references

.include afe_bias.spice
.include afe_bgood.spice
.include afe_sensor_bias.spice
.include afe_lna.spice
.include afe_gain.spice
.include afe_buffer.spice
.include afe_servo_ota.spice
.include afe_servo_inj.spice

.subckt afe_analog vdd vss en preset fast mid settle inp inn brg outp outn bgood

* References
xbias vdd vss en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg ib_bg afe_bias
xbgood vdd vss en ib_bg bgood afe_bgood
xbridge vdd vss en ib_brg vref_brg settle brg afe_sensor_bias

* Signal chain
xlna vdd vss en ib_lna vcm1 inp inn x1p x1n afe_lna
xgain vdd vss en ib_gain vcm2 x1p x1n x2p x2n afe_gain
xbufp vdd vss en ib_bufp x2p outp afe_buffer
xbufn vdd vss en ib_bufn x2n outn afe_buffer

* DC servo
xota vdd vss en ib_srv preset fast mid outp outn vc vref_srv afe_servo_ota
xinj vdd vss en ib_inj settle vc vref_srv x1p x1n afe_servo_inj

* Wire loads between blocks, estimates until the top level is drawn
* x1p, x1n and vc carry none, because the extractions of the drawn LNA and servo OTA hold their own wiring
cw2p x2p vss 150f
cw2n x2n vss 150f
cwop outp vss 200f
cwon outn vss 200f
cwbrg brg vss 500f
cwref1 vref_brg vss 100f
cwref2 vref_srv vss 150f
cwcm1 vcm1 vss 100f
cwcm2 vcm2 vss 100f
.ends afe_analog
