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
meas dc idiff_lo_ua find idiff at=0.1
meas dc idiff_mid_ua find idiff at=0.4
meas dc idiff_hi_ua find idiff at=0.7
meas dc gm_inj_ms find gm at=0.4
meas dc gm_lo_ms find gm at=0.1
meas dc gm_hi_ms find gm at=0.7
let pair_margin = min(m1, m2)
let tail_margin = min(t1, t2)
meas dc pair_margin_v min pair_margin from=0.1 to=0.7
meas dc tail_margin_v min tail_margin from=0.1 to=0.7
meas dc isup_ua find i(vdd) at=0.4
meas dc ioutp_ua find i(vx1) at=0.4
wrdata inj_dc.dat idiff gm pair_margin tail_margin
echo "servo_inj_ac = $&gm_inj_ms"
let acv = -gm_inj_ms * 2k * 5
echo "ac_gain = $&acv"
let v1 = idiff_lo_ua*1e6
let v2 = idiff_mid_ua*1e6
let v3 = idiff_hi_ua*1e6
let v4 = gm_inj_ms*1e3
let v5 = -isup_ua*1e6
echo "inj_idiff_vc010_ua = $&v1"
echo "inj_idiff_vc040_ua = $&v2"
echo "inj_idiff_vc070_ua = $&v3"
echo "inj_gm_ms = $&v4"
echo "inj_supply_ua = $&v5"

* Check power-down with en low
alter ven dc=0
alter iib dc=0
op
let v6 = -i(vdd)*1e6
echo "inj_sleep_ua = $&v6"
.endc
.end
