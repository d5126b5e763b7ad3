* afe_servo_ota mode steps on the shared rail
.include $ROOT/spice/afe_servo_ota.spice

* Rail shared with the CPU, 2 mA pulses on every clock edge until 60 us
vsupply rail 0 {vdd}
rrail rail rail_l 1
lrail rail_l vdd 2n
icpu vdd 0 pulse(0 2m 1.5u 2n 2n 20n 0.5u 117)

* Sequencer timing as in the chip, 5 ns edges through 1 kohm
ven en_src 0 pwl(0 0 1u 0 1.005u {vdd})
vpre pre_src 0 pwl(0 0 1u 0 1.005u {vdd} 5.5u {vdd} 5.505u 0)
vfast fast_src 0 pwl(0 0 5.5u 0 5.505u {vdd} 11.5u {vdd} 11.505u 0)
vmid mid_src 0 pwl(0 0 11.5u 0 11.505u {vdd} 19.5u {vdd} 19.505u 0)
ren en_src en 1k
rpre pre_src preset 1k
rfast fast_src fast 1k
rmid mid_src mid 1k

* Reference current that follows en, and vref_srv behind its source resistance
gib ib_a 0 en 0 {10u/vdd}
gib2 ib_b 0 en 0 {10u/vdd}
vref vref_src 0 0.4
rref_a vref_src vref_a 30k
rref_b vref_src vref_b 30k

* Follower loops: the OTA holds vc at vref with its inputs near the 0.5 V output common mode,
* so each step's charge shows on Cs and decays only with the slow loop's 0.6 ms
vcm cm 0 0.5
einn_a inn_a cm vc_a vref_src 1
einn_b inn_b cm vc_b vref_src 1
xa vdd 0 en ib_a preset fast mid cm inn_a vc_a vref_a afe_servo_ota
xb vdd 0 en ib_b preset fast mid cm inn_b vc_b vref_b afe_servo_ota
csa vc_a 0 10p
csb vc_b 0 10p
.ic v(vc_a)=0 v(vc_b)={vdd}

.control
save vc_a vc_b @m.xa.xm1.msky130_fd_pr__pfet_01v8[id] @m.xa.xm2.msky130_fd_pr__pfet_01v8[id] @m.xb.xm1.msky130_fd_pr__pfet_01v8[id] @m.xb.xm2.msky130_fd_pr__pfet_01v8[id]
tran 10n 600u 0 0.5u
let tail_a = @m.xa.xm1.msky130_fd_pr__pfet_01v8[id] + @m.xa.xm2.msky130_fd_pr__pfet_01v8[id]
let tail_b = @m.xb.xm1.msky130_fd_pr__pfet_01v8[id] + @m.xb.xm2.msky130_fd_pr__pfet_01v8[id]

* Per start: vc at the steps, charge into mid mode read 0.5 us on, before the mid loop's 5 us
* time constant acts, charge into slow mode read 50 us on (ten times the slowest inner node),
* and the tail current from 5 us after the step on as a share of its settled value
foreach case a b
  meas tran vc_fast_{$case} find vc_{$case} at=11.4u
  meas tran vc_mid0_{$case} find vc_{$case} at=12u
  let charge_mid = (vc_mid0_{$case} - vc_fast_{$case})*10e-12*1e15
  echo "mid_step_charge_fc_$case = $&charge_mid"
  meas tran vc_mid_{$case} find vc_{$case} at=19.4u
  meas tran vc_slow_{$case} find vc_{$case} at=69.5u
  meas tran vc_end_{$case} find vc_{$case} at=600u
  meas tran tail_5us_{$case} find tail_{$case} at=24.5u
  meas tran tail_min_{$case} min tail_{$case} from=24.5u to=600u
  meas tran tail_end_{$case} avg tail_{$case} from=500u to=600u
  let charge = (vc_slow_{$case} - vc_mid_{$case})*10e-12*1e15
  let share_5us = tail_5us_{$case}/tail_end_{$case}
  let share_min = tail_min_{$case}/tail_end_{$case}
  let preset_mv = (vc_mid_{$case} - 0.4)*1e3
  let tail_na = tail_end_{$case}*1e9
  echo "step_charge_fc_$case = $&charge"
  echo "slow_gm_share_5us_$case = $&share_5us"
  echo "slow_gm_share_min_$case = $&share_min"
  echo "vc_before_step_mv_$case = $&preset_mv"
  echo "slow_tail_na_$case = $&tail_na"
end
wrdata servo_step.dat vc_a vc_b tail_a tail_b
.endc
.end
