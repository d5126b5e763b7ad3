* afe_lna power-down and wake-up
.include $ROOT/spice/afe_lna.spice

* Supply and enable, rising at 2 us through 1 kohm
vdd vdd 0 {vdd}
ven en_src 0 pulse(0 {vdd} 2u 5n 5n 1 2)
ren en_src en 1k

* Bias sink, PTAT over res_high_po, switched with en
bptat ptat 0 v = 0.1*(temper+273.15)/300.15 * min(max((v(en)-0.5*{vdd})/(0.1*{vdd}), 0), 1)
xrb ptat rb 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
vrb rb 0 0
fib ib 0 vrb 1

* Common-mode reference through its string resistance
vcm cm_src 0 0.4
rcm cm_src vcm 30k

* Bridge mid-points, 5 mV imbalance
vbrg brg 0 0.5
rtp brg inp 237.6
rbp inp 0 242.4
rtn brg inn 242.4
rbn inn 0 237.6

* Stage with the afe_gain input resistors, wiring and servo injection
x1 vdd 0 en ib vcm inp inn outp outn afe_lna
vvg vg 0 0.42
xrp outp vg 0 sky130_fd_pr__res_high_po w=1.41 l=77
xrn outn vg 0 sky130_fd_pr__res_high_po w=1.41 l=77
cp outp 0 0.3p
cn outn 0 0.3p
finjp 0 outp vrb 5
finjn 0 outn vrb 5

.control
save v(outp) v(outn) i(vdd) v(en) v(x1.nref) v(x1.cmg)
tran 5n 12u
let cm = (v(outp)+v(outn))/2
let dm = v(outp)-v(outn)
let isup = -i(vdd)
meas tran i_sleep avg isup from=1u to=1.9u
meas tran i_active avg isup from=11u to=12u
meas tran cm_final avg cm from=11u to=12u
meas tran dm_final avg dm from=11u to=12u
let cm_err = abs(cm - cm_final)
let dm_err = abs(dm - dm_final)
meas tran t_cm when cm_err=0.01 fall=last
meas tran t_dm when dm_err=0.001 fall=last
let sleep_ua = i_sleep*1e6
let active_ma = i_active*1e3
let cm_settle_us = (t_cm-2u)*1e6
let dm_settle_us = (t_dm-2u)*1e6
echo "i_sleep_ua = $&sleep_ua"
echo "i_active_ma = $&active_ma"
echo "cm_final_v = $&cm_final"
echo "cm_settle_10mv_us = $&cm_settle_us"
echo "dm_settle_1mv_us = $&dm_settle_us"
.endc
.end
