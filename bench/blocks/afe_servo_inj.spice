* afe_servo_inj block testbench
.include $ROOT/spice/afe_servo_inj.spice

* Supply and controls
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vpre pre_src 0 0
rpre pre_src preset 1k

* Bias sink and reference
iib ib 0 10u
vref vref_src 0 0.4
rref vref_src vref 30k

* LNA outputs as Thevenin loads
vx1 x1 0 0.4
rlp outp x1 2k
rln outn x1 2k

* Swept servo voltage
vvc vc 0 0.4

xinj vdd 0 en ib preset vc vref outp outn afe_servo_inj

.control
set wr_singlescale
save all @m.xinj.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xinj.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xinj.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xinj.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xinj.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xinj.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
+ @m.xinj.xpt2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.xinj.xpt2.msky130_fd_pr__pfet_01v8_lvt[vdsat]

* Sweep vc across the servo range
dc vvc 0 0.8 0.01
let idiff = (v(outn) - v(outp)) / 2k
let m1 = abs(@m.xinj.xmp1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xinj.xmp1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let m2 = abs(@m.xinj.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xinj.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let t1 = abs(@m.xinj.xpt1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xinj.xpt1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let t2 = abs(@m.xinj.xpt2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xinj.xpt2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
let gm = deriv(idiff)
meas dc idiff_lo find idiff at=0.1
meas dc idiff_mid find idiff at=0.4
meas dc idiff_hi find idiff at=0.7
meas dc gm_inj find gm at=0.4
let pair_margin = (m1 + m2 - abs(m1 - m2))/2
let tail_margin = (t1 + t2 - abs(t1 - t2))/2
meas dc pair_margin_v min pair_margin from=0.1 to=0.7
meas dc tail_margin_v min tail_margin from=0.1 to=0.7
meas dc isup find i(vdd) at=0.4
meas dc iout_sum find i(vx1) at=0.4
* Report in uA and mS
let gain = -gm_inj * 2k * 5
let low = idiff_lo*1e6
let middle = idiff_mid*1e6
let high = idiff_hi*1e6
let transconductance = gm_inj*1e3
let supply = -isup*1e6
let output_sum = iout_sum*1e6
echo "ac_gain = $&gain"
echo "inj_idiff_vc010_ua = $&low"
echo "inj_idiff_vc040_ua = $&middle"
echo "inj_idiff_vc070_ua = $&high"
echo "inj_gm_ms = $&transconductance"
echo "inj_supply_ua = $&supply"
echo "inj_output_sum_ua = $&output_sum"

* Check power-down with en low
alter ven dc=0
alter iib dc=0
op
let sleep = -i(vdd)*1e6
echo "inj_sleep_ua = $&sleep"
.endc
.end
