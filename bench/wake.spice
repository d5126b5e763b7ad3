* athmr-afe wake-up from power-down through the step-down
.include ../spice/afe_core.spice
.include board.inc
.include mcu.inc
.param imbalance=0.0108 bridge_noise=1 servo_start=0 t_en=1u t_clk=1.5u cpu_cycles=60

* Stop the pin's clock four cycles after ready, as a microcontroller that polls ready would, so that no
* pin edge reaches the chip while the servo's error is judged. ready rises on the 19th edge, or on the 20th
* where bias-good comes after the first edge (ss_cold), so the clock stops after the 24th, at 25 us.
.param clock_cycles=24

vsig inp bp dc 0
xdut vdd 0 clk en inp inn brg outp outn ready afe_core

* Servo capacitor discharged, or at the opposite rail
.ic v(xdut.xanalog.vc)={servo_start*vdd}

* Past the clock and the CPU pulses at 60 us the output moves with the 0.4 ms servo time
* constant, so a 5 us maximum step is ample there; the pulses' breakpoints bound it before.
* KLU solves this transient to the same figures as the default Sparse 1.3, in about 30% less time
* (ngspice's .noise does not take it, so it is set here and not for every bench)
.option klu
.tran 20n 3m 0 5u
.control
save outp outn ready vdd clk xdut.xanalog.vc
run

* Print the analysis time and time points for the record of the pass's time
rusage time tranpoints
wrdata wake.dat v(outp) v(outn)
wrdata servo.dat v(xdut.xanalog.vc)
wrdata pins.dat v(clk) v(ready)

* Ready threshold at half the supply, which follows the corner
let half = v(vdd)[0]/2
meas tran ready_s when v(ready)=$&half rise=1
let ready_us = ready_s*1e6
echo "ready_us = $&ready_us"

* Stop on a sequencer that did not count 18 cycles from the first clock edge, since the error
* figure of such a run says nothing about the servo
if ready_us < 19 or ready_us > 20.6
  echo "Error: ready at $&ready_us us, not at 19.5 us"
  quit 1
end
.endc
.end
