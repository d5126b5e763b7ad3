* afe_bgood on a slow rail ramp and on rail dips
.include $ROOT/spice/afe_bias.spice
.include $ROOT/spice/afe_bgood.spice
.param t_up=5m t_hold=0.1m t_gap=30u vdip=1.8 t_down=5m

* Rail ramp with en tied to it, dips of 10 ns, 100 ns, 1 us and 0.5 us from 1.8 V, then the ramp down
vsupply rail 0 pwl(0 0 {t_up} 1.8
+ {t_up+t_hold} 1.8 {t_up+t_hold+1n} {vdip} {t_up+t_hold+11n} {vdip} {t_up+t_hold+12n} 1.8
+ {t_up+t_hold+t_gap} 1.8 {t_up+t_hold+t_gap+1n} {vdip} {t_up+t_hold+t_gap+101n} {vdip} {t_up+t_hold+t_gap+102n} 1.8
+ {t_up+t_hold+2*t_gap} 1.8 {t_up+t_hold+2*t_gap+1n} {vdip} {t_up+t_hold+2*t_gap+1.001u} {vdip} {t_up+t_hold+2*t_gap+1.002u} 1.8
+ {t_up+t_hold+3*t_gap} 1.8 {t_up+t_hold+3*t_gap+1n} {vdip} {t_up+t_hold+3*t_gap+501n} {vdip} {t_up+t_hold+3*t_gap+502n} 1.8
+ {t_up+2*t_hold+4*t_gap} 1.8 {t_up+2*t_hold+4*t_gap+t_down} 0)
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

* Sequencer clear gate and wire
cbg bgood 0 50f

xbias vdd 0 en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg ib_bg afe_bias
xdut vdd 0 en ib_bg bgood afe_bgood

.option method=gear
.control
save v(vdd) v(bgood)

* Measure both thresholds on the slow ramp
tran 20n 10.4m 0 0.5u
let half = v(bgood) - 0.5*v(vdd)
meas tran t_06 when v(vdd)=0.6 rise=1
meas tran t_rise when half=0 rise=1 from=t_06
meas tran t_fall when half=0 fall=1 from=t_rise
meas tran rise_v find v(vdd) at=t_rise
meas tran fall_v find v(vdd) at=t_fall

* Check that bgood stays low from 0.6 V to the thresholds, on the way up and on the way down
let t_low_end = t_rise - 50u
meas tran low_up_v max v(bgood) from=t_06 to=t_low_end
meas tran t_06_down when v(vdd)=0.6 fall=1 from=t_fall
let t_low_start = t_fall + 50u
meas tran low_down_v max v(bgood) from=t_low_start to=t_06_down
let low_max_v = max(low_up_v, low_down_v)
echo "rise_v = $&rise_v"
echo "fall_v = $&fall_v"
echo "low_max_v = $&low_max_v"

* Dip 150 mV below the falling threshold after a short ramp
let dip = fall_v - 0.15
set dip_v = "$&dip"
alterparam vdip = $dip_v
alterparam t_up = 20u
alterparam t_hold = 30u
reset
tran 0.5n 180u 0 0.2u

* Count the edges of bgood around each dip, then time each low pulse
let high_state = v(bgood) gt 0.9
let points = length(high_state)
let step = high_state[1,points-1] - high_state[0,points-2]
let step_time = time[1,points-1]
let shortest = 1
let pulses = 0
foreach start 50u 80u 110u 140u
  let window = (step_time gt $start) * (step_time lt $start + 30u)
  let falls = mean((step lt -0.5)*window)*(points-1)
  let fall_index = 1
  while fall_index < falls + 0.5
    meas tran t_fall_edge when v(bgood)=0.9 fall=$&fall_index from=$start
    let after = step_time gt t_fall_edge
    let rises = mean((step gt 0.5)*after)*(points-1)
    let width = 1
    if rises > 0.5
      meas tran t_rise_edge when v(bgood)=0.9 rise=1 from=$&t_fall_edge
      let width = t_rise_edge - t_fall_edge
    end
    let pulses = pulses + 1
    if width < shortest
      let shortest = width
    end
    let fall_index = fall_index + 1
  end
end
let shortest_low_us = 0
if pulses > 0
  let shortest_low_us = shortest*1e6
end
echo "dip_v = $dip_v"
echo "low_pulses = $&pulses"
echo "shortest_low_us = $&shortest_low_us"
.endc
.end
