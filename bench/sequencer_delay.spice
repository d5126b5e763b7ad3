* afe_sequencer clock to preset delay
.param t_en=0.2u t_clk=0.5u

vdd vdd 0 {vdd}

* Clock at the sequencer's pin with the 0.5 ns edge that the flow times, through 100 ohm
vclk clk_src 0 pulse(0 {vdd} {t_clk} 0.5n 0.5n 499.5n 1u 7)
rclk clk_src clk 100

* en and bgood rise together, so the clear ends before the first clock edge
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+0.5n} {vdd})
ren en_src en 100
rbgood en_src bgood 100

xdut vdd 0 clk en bgood preset fast mid settle ready afe_sequencer

* Loads as in afe_core: each switch net's wiring estimate and the gates that it drives
cwpre preset 0 100f
xpre_clr 0 preset 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpre_sw 0 preset 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
cwfast fast 0 60f
xfast_p vdd fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfast_n 0 fast 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.29 ps=1.29
xfast_k 0 fast 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwmid mid 0 60f
xmid_k 0 mid 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
cwsettle settle 0 100f
xsettle_b 0 settle 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsettle_i 0 settle 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ready drives the clock receiver's hold gates and the chip's pin
xready_p vdd ready vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xready_n 0 ready 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cready ready 0 1p

* preset ends at the fifth clock edge: two for the synchroniser, then the count to FastAt - 1
.tran 10p 4.7u 0 1n
.control
save vdd clk preset
run
wrdata sequencer_delay.dat v(vdd) v(clk) v(preset)
.endc
.end
