* athmr-afe wake-up from power-down through the step-down
.include ../spice/afe_core.spice
.include board.inc
.include mcu.inc
.param imbalance=0.01 bridge_noise=1 servo_start=0 t_en=1u t_clk=1.5u clock_cycles=60

vsig inp bp dc 0
xdut vdd 0 clk en inp inn brg outp outn ready afe_core

* Servo capacitor discharged, or at the opposite rail
.ic v(xdut.xanalog.vc)={servo_start*vdd}

.tran 20n 3m 0 1u
.control
run
wrdata wake.dat v(outp) v(outn)

* Ready threshold at half the supply, which follows the corner
let half = v(vdd)[0]/2
meas tran ready_s when v(ready)=$&half rise=1
let ready_us = ready_s*1e6
echo "ready_us = $&ready_us"
.endc
.end
