* afe_analog offset against a rising rail
.include $ROOT/spice/afe_analog.spice
.include $ROOT/bench/board.inc
.include $ROOT/bench/slow_state.inc
.param imbalance=0.0108 bridge_noise=1

* Blocks as in afe_analog, with vc and the references at the top level
vsig inp bp dc 0
xbias vdd 0 en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg bgood afe_bias
xbridge vdd 0 en ib_brg vref_brg settle brg afe_sensor_bias
xlna vdd 0 en ib_lna vcm1 inp inn x1p x1n afe_lna
xgain vdd 0 en ib_gain vcm2 x1p x1n x2p x2n afe_gain
xbufp vdd 0 en ib_bufp x2p outp afe_buffer
xbufn vdd 0 en ib_bufn x2n outn afe_buffer
xota vdd 0 en ib_srv preset fast mid outp outn vc vref_srv afe_servo_ota
xinj vdd 0 en ib_inj settle vc vref_srv x1p x1n afe_servo_inj
cbgood bgood 0 50f

* Holds for vc, open until altered: to vss, or to vref_srv (vf equals vref_srv at DC)
vabs habs 0 dc 0
rabs vc habs 1e15
vrel hrel vref_srv dc 0
rrel vc hrel 1e15
.nodeset v(vc)=0.5

.control
* Find the servo's balance at 1.62 V and then at 1.98 V, with vc free
optran 1 1 1 1u 10m 0
dc vsupply 1.62 1.98 0.36
let out = v(outp)-v(outn)
let vc_mv = (v(vc)[1]-v(vc)[0])*1e3
let vcrel_mv = ((v(vc)[1]-v(vref_srv)[1])-(v(vc)[0]-v(vref_srv)[0]))*1e3
let vref_srv_mv = (v(vref_srv)[1]-v(vref_srv)[0])*1e3
let brg_mv = (v(brg)[1]-v(brg)[0])*1e3
let vc_low = v(vc)[0]
let vcrel_low = v(vc)[0]-v(vref_srv)[0]
set vc_low = "$&vc_low"
set vcrel_low = "$&vcrel_low"
echo "servo_vc_shift_mv = $&vc_mv"
echo "servo_vc_vref_shift_mv = $&vcrel_mv"
echo "vref_srv_shift_mv = $&vref_srv_mv"
echo "brg_shift_mv = $&brg_mv"

* Output drift with vc held on vss, as a servo capacitor to vss holds it
alter vabs dc = $vc_low
alter rabs resistance = 1
dc vsupply 1.62 1.98 0.36
let drift_mv = (v(outp)[1]-v(outn)[1]-v(outp)[0]+v(outn)[0])*1e3
echo "drift_vc_held_mv = $&drift_mv"

* Output drift with vc held on vref_srv, as a servo capacitor to vf holds it
alter rabs resistance = 1e15
alter vrel dc = $vcrel_low
alter rrel resistance = 1
dc vsupply 1.62 1.98 0.36
let drift_mv = (v(outp)[1]-v(outn)[1]-v(outp)[0]+v(outn)[0])*1e3
echo "drift_vc_vref_held_mv = $&drift_mv"
.endc
.end
