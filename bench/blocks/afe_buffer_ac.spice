* afe_buffer operating point, ac and loop gain
.include $ROOT/spice/afe_buffer.spice

* supply, enable and afe_bias model
.param ibias={10u+(vdd-1.8)*2u/0.18}
vsup vdd 0 {vdd}
ven en 0 {vdd}
gbias ib 0 en 0 {ibias/vdd}

* afe_gain output as the source
vin src 0 dc 0.5 ac 1
rsrc src in 200

x1 vdd 0 en ib in out afe_buffer

* ADC sampling capacitor, wire-load estimate and servo OTA gate
cadc out 0 5p
cwire out 0 0.22p

.control
save v(in) v(out) i(vsup) v(x1.x) v(x1.gp) v(x1.mir) v(x1.tail) v(x1.vbn) v(x1.snd) v(x1.sn) v(x1.sp)
op
let idd_ma = -i(vsup)*1e3
let offset_mv = (v(out)-v(in))*1e3
echo "idd_ma = $&idd_ma"
echo "offset_mv = $&offset_mv"
let iq_ua = @m.x1.xmn.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let ic_ua = @m.x1.xmc.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
echo "iq_ua = $&iq_ua"
echo "ic_ua = $&ic_ua"
print v(x1.x) v(x1.gp) v(x1.mir) v(x1.tail) v(x1.vbn) v(x1.snd) v(x1.sn) v(x1.sp) v(out)

* closed-loop response and the loop gain of the unity follower, T = H/(1-H)
ac dec 40 1k 1g
let h = v(out)/v(in)
let hdb = db(h)
meas ac gain_db find hdb at=100k
meas ac f3db_hz when hdb=-3 fall=1
meas ac peak_db max hdb
let t = h/(1-h)
let tdb = db(t)
let tph = 180/pi*cph(t)
meas ac loop_100k_db find tdb at=100k
meas ac cross_hz when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm_deg = 180 + phase
echo "pm_deg = $&pm_deg"
.endc
.end
