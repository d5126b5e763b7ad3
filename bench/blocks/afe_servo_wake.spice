* afe_servo wake-up testbench
.include $ROOT/spice/afe_servo_ota.spice
.include $ROOT/spice/afe_servo_inj.spice

.include $ROOT/bench/blocks/afe_servo_standin.inc

* Supply and sequencer timing from en
vdd vdd 0 {vdd}
ven en_src 0 pulse(0 {vdd} 0 5n 5n 1 2)
vpre pre_src 0 pulse(0 {vdd} 0 5n 5n 5u 1)
vfast fast_src 0 pulse(0 {vdd} 5u 5n 5n 6u 1)
vmid mid_src 0 pulse(0 {vdd} 11u 5n 5n 8u 1)
vsettle settle_src 0 pulse(0 {vdd} 0 5n 5n 19u 1)

* Both imbalance signs, vc from 0 V and from vdd
xa vdd en_src pre_src fast_src mid_src settle_src voa vca servo_loop sign=1
xb vdd en_src pre_src fast_src mid_src settle_src vob vcb servo_loop sign=1
xc vdd en_src pre_src fast_src mid_src settle_src voc vcc servo_loop sign=-1
xd vdd en_src pre_src fast_src mid_src settle_src vod vcd servo_loop sign=-1
.ic v(vca)=0 v(vcb)={vdd} v(vcc)=0 v(vcd)={vdd}

.control
save voa vob voc vod vca vcb vcc vcd
tran 20n 3m 0 1u

* Error from 25 us against the mean of the last 0.1 ms, and the step into slow mode
foreach case a b c d
  meas tran final_{$case} avg vo{$case} from=2.9m to=3m
  let deviation = abs(vo{$case} - final_{$case})
  meas tran error_{$case} max deviation from=25u to=3m
  meas tran vc_before_{$case} find vc{$case} at=18.9u
  meas tran vc_after_{$case} find vc{$case} at=21u
  meas tran vo_before_{$case} find vo{$case} at=18.9u
  meas tran vo_after_{$case} find vo{$case} at=21u
  let error = error_{$case}*1e3
  let final = final_{$case}*1e3
  let charge = (vc_after_{$case} - vc_before_{$case})*10e-12*1e15
  let step = (vo_after_{$case} - vo_before_{$case})*1e3
  let servo = vc{$case}[length(vc{$case})-1]
  echo "wake_error_mv_$case = $&error"
  echo "wake_final_mv_$case = $&final"
  echo "step_charge_fc_$case = $&charge"
  echo "step_output_mv_$case = $&step"
  echo "vc_final_$case = $&servo"
end
wrdata wake.dat voa vob voc vod vca vcb vcc vcd
.endc
.end
