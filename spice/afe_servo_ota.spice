* afe_servo_ota servo transconductor

* Junction areas on every MOSFET: ad=as=0.29*W, pd=ps=2*(W+0.29*nf)
* Every device here is standard-Vt, because the slow tail is near 1 nA and an lvt device with no gate drive leaks that much at 85 C.

.subckt afe_servo_ota vdd vss en ib preset fast mid inp inn vc vref

* Mode and enable complements
xinv_en_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_en_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
xinv_fast_p fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_fast_n fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
xinv_mid_p mid_b mid vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_mid_n mid_b mid vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29

* Reference diode, 10 uA in 48 unit fingers of 7/2
xp0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=336 l=2 nf=48 ad=97.44 as=97.44 pd=699.84 ps=699.84 $ gm/ID 17.5, pfet_01v8 L2 tt: 30 nA/um, so the tail copies saturate near 0.1 V

* Fast tail, 4 unit fingers, 0.83 uA
xpf pf ib vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
xsf tail fast_b pf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mid tail, two stacks of three units, 0.14 uA
xpm1a pm1a ib vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpm1b pm1b ib pm1a vdd sky130_fd_pr__pfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpm1c pm ib pm1b vdd sky130_fd_pr__pfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpm2a pm2a ib vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpm2b pm2b ib pm2a vdd sky130_fd_pr__pfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpm2c pm ib pm2b vdd sky130_fd_pr__pfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xsm tail mid_b pm vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Slow tail by current division
* A stack of three units gives 1/144 of the reference, and the NMOS divider takes about 1/90 of that with ten parallel against nine series units.
xpd1 pd1 ib vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpd2 pd2 ib pd1 vdd sky130_fd_pr__pfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xpd3 nb ib pd2 vdd sky130_fd_pr__pfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ gm/ID 25, nfet_01v8 L2 tt: 4 nA/um
xns1 ns1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2 ns2 nb ns1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns3 ns3 nb ns2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns4 ns4 nb ns3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns5 ns5 nb ns4 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns6 ns6 nb ns5 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns7 ns7 nb ns6 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns8 ns8 nb ns7 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns9 ps nb ns8 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpsd ps ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/ID 21, pfet_01v8 L4 tt: 0.27 nA/um
xps tail ps vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Input pair
xm1 d1 inp tail vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8 $ gm/ID 19, pfet_01v8 L1 tt: 4.2 nA/um in fast mode, VSG 0.98 V at ss_cold
xm2 d2 inn tail vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* Mirrors to vc
* Keep these gates small. Each diode node drops about 0.17 V at the step into slow mode, and the charge of the extra PMOS node lands on vc.
xn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 21, nfet_01v8 L2 tt: 210 nA/um in fast mode
xn1o vc d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2o pa d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 14, pfet_01v8 L2 tt: 210 nA/um in fast mode
xp3o vc pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Supply bypass of the PMOS gates
* The nanoampere mirrors cannot follow a supply step, so each PMOS gate is held to vdd.
* Without these the CPU's current pulses on the shared rail moved the output by 30 mV in slow mode at ss_cold.
xcbib vdd ib sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcbps vdd ps sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xcbpa vdd pa sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Preset switch
xpre vc preset vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down pulls
xoff_ib ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ps ps en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pa pa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_nb nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_d1 d1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_d2 d2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends afe_servo_ota
