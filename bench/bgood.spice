* athmr-afe bias-good delay from en
.include ../spice/afe_bias.spice
.include ../spice/afe_bgood.spice
.param t_en=1u

* The lowest rail through its 1 ohm at every corner, since bias-good must rise on a part at 1.62 V
vsupply rail 0 1.62
rrail rail vdd 1
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} 1.62)
ren en_src en 100

* The chain's 4 mA, switched on with en
iload vdd 0 pwl(0 0 {t_en} 0 {t_en+100n} 4m)

* Reference inputs of the blocks as PMOS diodes
xdl ib_lna ib_lna vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdb ib_brg ib_brg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdg ib_gain ib_gain vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdp ib_bufp ib_bufp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdn ib_bufn ib_bufn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xds ib_srv ib_srv vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41
xdi ib_inj ib_inj vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=41 ps=41

* Reference users: gates and filter inputs
cl1 vcm1 0 0.3p
cl2 vcm2 0 0.3p
cl3 vref_srv 0 0.3p
cl4 vref_brg 0 0.3p

* Sequencer clear gate and wire
cbg bgood 0 50f

xbias vdd 0 en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg ib_bg afe_bias
xdut vdd 0 en ib_bg bgood afe_bgood

.option method=gear
.tran 2n 3u
.control
save v(en) v(bgood) v(vdd)
run
let vhalf = 0.5*mean(v(vdd))

* Fail unless bgood rises, and only after en
let high_state = v(bgood) gt vhalf
let points = length(high_state)
let rises = mean((high_state[1,points-1] - high_state[0,points-2]) gt 0.5)*(points-1)
if rises < 0.5
  echo "bgood never rose"
  quit 1
end
meas tran t_en_half when v(en)=$&vhalf rise=1
meas tran t_bgood_half when v(bgood)=$&vhalf rise=1
if t_bgood_half < t_en_half
  echo "bgood rose before en"
  quit 1
end
let delay_us = (t_bgood_half - t_en_half)*1e6
echo "delay_us = $&delay_us"
.endc
.end
