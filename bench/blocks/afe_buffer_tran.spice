* afe_buffer wake-up, steps and recovery from the rails
.include $ROOT/spice/afe_buffer.spice

* supply, enable at 2 us and afe_bias model
.param ibias={10u+(vdd-1.8)*2u/0.18}
vsup vdd 0 {vdd}
ven en0 0 pwl(0 0 2u 0 2.005u {vdd})
ren en0 en 100
gbias ib 0 en 0 {ibias/vdd}

* input: low rail, then 0.5 V, a 100 mV step up and back, then the high rail and back
vin src 0 pwl(0 0 6u 0 6.005u 0.5 10u 0.5 10.005u 0.6 14u 0.6 14.005u 0.5 18u 0.5 18.005u {vdd} 20u {vdd} 20.005u 0.5)
rsrc src in 200

x1 vdd 0 en ib in out afe_buffer

* ADC sampling capacitor, wire-load estimate and servo OTA gate
cadc out 0 5p
cwire out 0 0.22p

.tran 2n 26u
.control
save v(out) v(in) i(vsup)
run
meas tran i_sleep avg i(vsup) from=0.5u to=1.9u
let sleep_ua = -i_sleep*1e6
echo "sleep_ua = $&sleep_ua"
meas tran i_awake avg i(vsup) from=8u to=9.9u
let awake_ma = -i_awake*1e3
echo "awake_ma = $&awake_ma"
meas tran v_low find v(out) at=9.9u
meas tran v_high find v(out) at=13.9u
let step_mv = (v_high - v_low)*1e3
echo "step_mv = $&step_mv"
let up_hi = v_high - 1m
let dn_lo = v_low + 1m
meas tran t_up when v(out)=up_hi rise=last from=10u to=13.9u
meas tran t_dn when v(out)=dn_lo fall=last from=14u to=17.9u
let settle_up_ns = (t_up - 10u)*1e9
let settle_dn_ns = (t_dn - 14u)*1e9
echo "settle_up_ns = $&settle_up_ns"
echo "settle_dn_ns = $&settle_dn_ns"
meas tran t_rec_low when v(out)=0.499 rise=last from=6u to=9.9u
meas tran t_rec_high when v(out)=0.501 fall=last from=20u to=25.9u
let recover_low_ns = (t_rec_low - 6u)*1e9
let recover_high_ns = (t_rec_high - 20u)*1e9
echo "recover_low_ns = $&recover_low_ns"
echo "recover_high_ns = $&recover_high_ns"
meas tran v_end find v(out) at=25.9u
.endc
.end
