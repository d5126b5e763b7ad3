* afe_sensor_bias wake-up and power-down
.include $ROOT/spice/afe_sensor_bias.spice

* Supply, enable at 1 us and preset until 5 us after it, through 1 kohm
vdd vdd 0 {vdd}
ven en_src 0 pulse(0 {vdd} 1u 5n 5n 1 2)
ren en_src en 1k
vpre pre_src 0 pulse(0 {vdd} 1u 5n 5n 5u 2)
rpre pre_src preset 1k

* Bias sink, PTAT over res_high_po, switched with en
bptat ptat 0 v = 0.1*(temper+273.15)/300.15 * min(max((v(en)-0.5*{vdd})/(0.1*{vdd}), 0), 1)
xrb ptat rb 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
vrb rb 0 0
fib ib 0 vrb 1

* Reference through its string resistance
vref ref_src 0 0.5
rref ref_src vref 30k

* Bridge, 240 ohm arms with 5 mV imbalance, and wiring
x1 vdd 0 en ib vref preset brg afe_sensor_bias
vbm brg brgm 0
rtp brgm mp 237.6
rbp mp 0 242.4
rtn brgm mn 242.4
rbn mn 0 237.6
cbrg brg 0 20p

.control
save v(brg) i(vdd) i(vbm) v(x1.vf) v(x1.g)
tran 2n 9u
meas tran brg_final avg v(brg) from=5.5u to=5.9u
let err = abs(v(brg) - brg_final)
meas tran t_settle when err=0.005 fall=last from=1u to=5.9u
meas tran i_sleep avg i(vdd) from=0.5u to=0.95u
meas tran i_sup avg i(vdd) from=5.5u to=5.9u
meas tran i_brg avg i(vbm) from=5.5u to=5.9u
meas tran brg_end avg v(brg) from=8.5u to=9u
meas tran brg_min min v(brg) from=5.9u to=9u
meas tran brg_max max v(brg) from=5.9u to=9u
let settle_us = (t_settle - 1u)*1e6
let sleep_ua = -i_sleep*1e6
let own_ua = (-i_sup - i_brg)*1e6
let brg_ma = i_brg*1e3
let step_mv = (brg_end - brg_final)*1e3
let glitch_mv = max(abs(brg_max-brg_final), abs(brg_min-brg_final))*1e3
echo "brg_v = $&brg_final"
echo "brg_settle_1pct_us = $&settle_us"
echo "i_bridge_ma = $&brg_ma"
echo "i_own_ua = $&own_ua"
echo "i_sleep_ua = $&sleep_ua"
echo "preset_end_step_mv = $&step_mv"
echo "preset_end_glitch_mv = $&glitch_mv"
.endc
.end
