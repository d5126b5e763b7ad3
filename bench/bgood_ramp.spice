* athmr-afe bias-good thresholds on a slow rail ramp
.include ../spice/afe_bias.spice
.include ../spice/afe_bgood.spice
.param t_fast=100u t_slow=4m t_hold=20u

* Rail from 0 V to 1.8 V and back through the rail's 1 ohm, with en tied to it, at 0.1 V/ms from 1.3 to 1.7 V
vsupply rail 0 pwl(0 0 {t_fast} 1.3 {t_fast+t_slow} 1.7 {t_fast+t_slow+t_fast/4} 1.8 {t_fast+t_slow+t_fast/4+t_hold} 1.8
+ {t_fast+t_slow+t_fast/2+t_hold} 1.7 {t_fast+2*t_slow+t_fast/2+t_hold} 1.3 {2*t_fast+2*t_slow+t_fast/2+t_hold} 0)
rrail rail vdd 1
ren vdd en 100

* afe_bias feeds ib; its other sinks go to PMOS diodes like the blocks' inputs
xdl ib_lna ib_lna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdb ib_brg ib_brg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdg ib_gain ib_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdp ib_bufp ib_bufp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdn ib_bufn ib_bufn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xds ib_srv ib_srv vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdi ib_inj ib_inj vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
cl1 vcm1 0 0.3p
cl2 vcm2 0 0.3p
cl3 vref_srv 0 0.3p
cl4 vref_brg 0 0.3p
xbias vdd 0 en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg ib_bg afe_bias

* Sequencer clear gate and wire
cbg bgood 0 50f
xdut vdd 0 en ib_bg bgood afe_bgood

* The comparator's lag on the ramp is about 1 mV. With steps above about 20 ns the arming latch can flip
* in the transient at the comparator's edge, with nothing at its inputs, and the first rise then waits
* about 3 us for the 30 nA copy, 0.3 mV of rail at this rate.
.option method=gear
.tran 0.1u 8.27m 0 0.5u
.control
save v(vdd) v(bgood)
run

* Fail unless bgood rises exactly once and falls exactly once while the rail is above 0.6 V
let half = v(bgood) - 0.5*v(vdd)
let high_state = half gt 0
let above = v(vdd) gt 0.6
let points = length(high_state)
let step = (high_state[1,points-1] - high_state[0,points-2])*above[1,points-1]*above[0,points-2]
let rises = mean(step gt 0.5)*(points-1)
let falls = mean(step lt -0.5)*(points-1)
if rises < 0.5
  echo "bgood never rose"
  quit 1
end
if falls < 0.5
  echo "bgood never fell"
  quit 1
end
if rises > 1.5
  echo "bgood rose more than once"
  quit 1
end
if falls > 1.5
  echo "bgood fell more than once"
  quit 1
end

* Rail at the rise and at the fall
meas tran t_06 when v(vdd)=0.6 rise=1
meas tran t_rise when half=0 rise=1 from=t_06
meas tran t_fall when half=0 fall=1 from=t_rise
meas tran rise_v find v(vdd) at=t_rise
meas tran fall_v find v(vdd) at=t_fall
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
.endc
.end
