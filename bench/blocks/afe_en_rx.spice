* afe_en_rx thresholds and edges into the enable net
.include $ROOT/spice/afe_en_rx.spice

* Rail as the benches see it, 1 ohm and 2 nH
vsupply rail 0 {vdd}
rrail rail rail_l 1
lrail rail_l vdd 2n

* Pin from 100 ohm: a 2 ns rise and fall, then a 1 us rise and fall
vpin pin 0 pwl(0 0 1u 0 {1u+2n} {vdd} 3u {vdd} {3u+2n} 0 5u 0 6u {vdd} 8u {vdd} 9u 0)
rpin pin in 100

xdut vdd 0 in en afe_en_rx

* Enable gates of the blocks, from the netlists in spice/
.subckt enable_gates en vdd vss
xi1p o1 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n o1 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 m=6 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p o2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n o2 en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
xc1 vdd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 m=9 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc2 vdd en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc3 vdd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc4 vdd en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
xc5 vdd en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc6 vss en vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
co1 o1 vss 20f
co2 o2 vss 5f
.ends enable_gates
vgates gates_rail 0 {vdd}
xgates en gates_rail 0 enable_gates

* Sequencer inputs and the enable wiring across the chip, the estimate of afe_core
cseq en 0 20f
cwire en 0 150f

.option method=gear
.tran 0.05n 10u
.control
save v(in) v(en) v(vdd) i(vsupply)
run
let vhalf = 0.5*mean(v(vdd))
let vlow = 0.1*mean(v(vdd))
let vhigh = 0.9*mean(v(vdd))

* Thresholds on the slow edges
meas tran t_up when v(en)=$&vhalf rise=1 from=5u to=7u
meas tran t_dn when v(en)=$&vhalf fall=1 from=8u to=10u
meas tran vth_rise_v find v(in) at=t_up
meas tran vth_fall_v find v(in) at=t_dn
let hysteresis_v = vth_rise_v - vth_fall_v

* One output edge for each slow input edge
let high_state = v(en) gt vhalf
let points = length(high_state)
let step = high_state[1,points-1] - high_state[0,points-2]
let step_time = time[1,points-1]
let slow_rise = (step_time gt 5u) * (step_time lt 8u)
let slow_fall = step_time gt 8u
let rises = mean((step gt 0.5)*slow_rise)*(points-1)
let falls = mean((step lt -0.5)*slow_fall)*(points-1)
echo "slow_rise_edges = $&rises"
echo "slow_fall_edges = $&falls"
if abs(rises - 1) > 0.5
  echo "the output did not switch once on the slow rise"
  quit 1
end
if abs(falls - 1) > 0.5
  echo "the output did not switch once on the slow fall"
  quit 1
end

* Output edges, 10 to 90%, the slower of the fast and slow input edge
meas tran r1a when v(en)=$&vlow rise=1 from=0.9u to=2u
meas tran r1b when v(en)=$&vhigh rise=1 from=0.9u to=2u
meas tran f1a when v(en)=$&vhigh fall=1 from=2.9u to=4u
meas tran f1b when v(en)=$&vlow fall=1 from=2.9u to=4u
meas tran r2a when v(en)=$&vlow rise=1 from=5u to=7u
meas tran r2b when v(en)=$&vhigh rise=1 from=5u to=7u
meas tran f2a when v(en)=$&vhigh fall=1 from=8u to=10u
meas tran f2b when v(en)=$&vlow fall=1 from=8u to=10u
let rise_ns = max(r1b - r1a, r2b - r2a)*1e9
let fall_ns = max(f1b - f1a, f2b - f2a)*1e9

* Delay on the fast edge, input half to output half
meas tran tin_up when v(in)=$&vhalf rise=1 from=0.9u to=2u
meas tran tout_up when v(en)=$&vhalf rise=1 from=0.9u to=2u
meas tran tin_dn when v(in)=$&vhalf fall=1 from=2.9u to=4u
meas tran tout_dn when v(en)=$&vhalf fall=1 from=2.9u to=4u
let delay_rise_ns = (tout_up - tin_up)*1e9
let delay_fall_ns = (tout_dn - tin_dn)*1e9

* Static current of the receiver with the pin low and high
meas tran ilow avg i(vsupply) from=0.5u to=0.95u
meas tran ihigh avg i(vsupply) from=2.5u to=2.95u
let static_low_na = -ilow*1e9
let static_high_na = -ihigh*1e9

echo "vth_rise_v = $&vth_rise_v"
echo "vth_fall_v = $&vth_fall_v"
echo "hysteresis_v = $&hysteresis_v"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "static_low_na = $&static_low_na"
echo "static_high_na = $&static_high_na"
.endc
.end
