* afe_servo closed-loop high-pass corner
.include $ROOT/spice/afe_servo_ota.spice
.include $ROOT/spice/afe_servo_inj.spice
.include $ROOT/bench/blocks/afe_servo_standin.inc

* Supply, awake, modes set from the control block
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
vpre pre_src 0 0
vfast fast_src 0 0
vmid mid_src 0 0

* Differential test current at the LNA outputs, both imbalance signs
xp vdd en_src pre_src fast_src mid_src mid_src vop vcp servo_loop sign=1 acmag=1u
xn vdd en_src pre_src fast_src mid_src mid_src von vcn servo_loop sign=-1 acmag=1u

.control
op
let vsup = v(vdd)
set vs = $&vsup
let vcp_op = v(vcp)
let vcn_op = v(vcn)
echo "vc_op_v_p = $&vcp_op"
echo "vc_op_v_n = $&vcn_op"
set names = ( slow mid fast )
foreach index 1 2 3
  set mode = $names[$index]
  alter vfast dc = 0
  alter vmid dc = 0
  if $index = 3
    alter vfast dc = $vs
  end
  if $index = 2
    alter vmid dc = $vs
  end
  ac dec 40 1 10meg
  foreach case p n
    let mag = mag(v(vo{$case}))
    meas ac plateau max mag
    let norm = mag/plateau
    meas ac corner when norm=0.7071 cross=1
    let f = corner
    echo "fhp_hz_{$mode}_{$case} = $&f"
  end
end
.endc
.end
