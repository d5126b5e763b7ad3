* afe_sensor_bias bridge driver

* Junction areas on every MOSFET: ad=as=0.29*W, pd=ps=2*(W+0.29*nf)

.subckt afe_sensor_bias vdd vss en ib vref settle brg

* Enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference diode, 10 uA
xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ gm/ID 8, pfet_01v8_lvt L2 tt: 0.62 uA/um
xpd_off ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference filter near 10 kHz
xrf1 vref f1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf2 f1 f2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf3 f2 f3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf4 f3 f4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf5 f4 f5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf6 f5 f6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf7 f6 f7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf8 f7 f8 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf9 f8 f9 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf10 f9 f10 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf11 f10 f11 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf12 f11 vf vss sky130_fd_pr__res_high_po w=0.35 l=200
xcf1 vf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf2 vf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf3 vf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf4 vf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* Filter bypass until ready
* The filter charges through the 30 kohm source resistance of vref in about 0.2 us, well inside the 2 us budget.
xsf vref settle vf vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Error amplifier input stage, 6 uA
xpt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xma a1 vf tail tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ gm/ID 14, pfet_01v8_lvt L1 tt: 0.25 uA/um
xmb a brg tail tail sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16
xna a1 a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 15, nfet_01v8_lvt L1 tt: 1.6 uA/um
xnb a a vss vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Output mirrors into the pass gate
* The gate is pulled up through a PMOS mirror and holds its dominant-pole capacitance to vdd,
* so that it follows supply ripple and the pass device sees a steady VSG.
xn2 p a1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ two fingers of the diode's one, 6 uA
xpp p p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78 $ gm/ID 8, pfet_01v8_lvt L2 tt: 0.62 uA/um
xpm g p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=9.6 l=2 nf=1 ad=2.784 as=2.784 pd=19.78 ps=19.78
xn3 g a vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16

* Dominant pole, gate to vdd
xcg1 vdd g sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcg2 vdd g sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcg3 vdd g sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcg4 vdd g sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcg5 vdd g sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* Pass device, 2.1 mA
xpass brg g vdd vdd sky130_fd_pr__pfet_01v8_lvt w=700 l=1 nf=70 ad=203 as=203 pd=1440.6 ps=1440.6 $ gm/ID 6, pfet_01v8_lvt L1 tt: 3 uA/um, ro 3 kohm

* Power-down clamps
xg_off g en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp_off p en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa_off a enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xa1_off a1 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbrg_off brg enb vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends afe_sensor_bias
