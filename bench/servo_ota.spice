* afe_servo_ota slow-mode transconductance

* Supply, enable and modes through 1 kohm
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k
vpre pre_src 0 0
rpre pre_src preset 1k
vfast fast_src 0 0
rfast fast_src fast 1k
vmid mid_src 0 0
rmid mid_src mid 1k

* Bias sink and the servo reference through its divider's resistance
iib ib 0 10u
vref vref_src 0 0.4
rref vref_src vref 30k

* LNA outputs around 0.5 V through 2.7 kohm
vcm cm 0 0.5
vd vd 0 0
einp inp_src cm vd 0 0.5
einn inn_src cm vd 0 -0.5
rinp inp_src inp 2.7k
rinn inn_src inn 2.7k

* Servo node held at its neutral point
vvc vc 0 0.4

xdut vdd 0 en ib preset fast mid inp inn vc vref afe_servo_ota

.control
dc vd -0.01 0.01 0.0005
let iout = i(vvc)
let slope = deriv(iout)
meas dc gm find slope at=0
meas dc isup find i(vdd) at=0
let gm_slow_ns = gm*1e9
let supply_ua = (-isup - 10e-6)*1e6
echo "gm_slow_ns = $&gm_slow_ns"
echo "supply_ua = $&supply_ua"
.endc
.end
