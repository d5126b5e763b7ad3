* afe_servo_ota servo transconductor

* Junction areas on every MOSFET: ad=as=0.29*W, pd=ps=2*(W+0.29*nf)
* Every device here is standard-Vt, because the slow tail is near 1 nA and an lvt device with no gate drive leaks that much at 85 C.

.subckt afe_servo_ota vdd vss en ib preset fast mid inp inn vc vref

* Mode and enable complements
xinv_en_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_en_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
xinv_fast_p fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinv_fast_n fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29

* Reference diode, 10 uA in 48 unit fingers of 7/2
xp0 ib ib vdd vdd sky130_fd_pr__pfet_01v8 w=336 l=2 nf=48 ad=97.44 as=97.44 pd=699.84 ps=699.84 $ gm/ID 17.5, pfet_01v8 L2 tt: 30 nA/um, so the tail copies saturate near 0.1 V

* Fast tail, 4 unit fingers, 0.83 uA
xpf pf ib vdd vdd sky130_fd_pr__pfet_01v8 w=28 l=2 nf=4 ad=8.12 as=8.12 pd=58.32 ps=58.32
xsf tail fast_b pf vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Mid and slow tail through one small mirror
* The diode ps sets the tail copy xps. Its reference is a 0.15 uA keeper during fast and mid,
* and only the divider's 1.2 nA in slow mode, so at the step ps moves about 0.17 V and settles
* from above within a few microseconds. No nanoampere node is left far from its slow-mode point.
xpsd ps ps vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 25 at 1.2 nA, 36 fF on ps with its copy
xps tail ps vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Divider reference, one 7/2 unit of ib into ten NMOS units
xpd nb ib vdd vdd sky130_fd_pr__pfet_01v8 w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ 0.21 uA, which charges nb within 3 us of enable
xnd nb nb vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 nf=10 ad=5.8 as=5.8 pd=45.8 ps=45.8 $ gm/ID 25, nfet_01v8 L2 tt: 10 nA/um

* Keeper, seven units, switched on by fast or mid
xnk nk nb vss vss sky130_fd_pr__nfet_01v8 w=14 l=2 nf=7 ad=4.06 as=4.06 pd=32.06 ps=32.06
xkf ps fast nk vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ narrow and long to keep its leakage far below the slow reference at 85 C
xkm ps mid nk vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Divider clear during preset
* The step of nb at enable kicks the divider's inner nodes up by about 0.2 V, which the stack's own
* 1 nA would take 50 us to remove. Preset holds its top node at vss, so every inner node is emptied
* through the conducting stack, and the top unit precharges ps with about 20 nA.
xclr ns1 preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Slow reference by current division, 22 series units on nb
xns1 ps nb ns1 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns2 ns1 nb ns2 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns3 ns2 nb ns3 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns4 ns3 nb ns4 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns5 ns4 nb ns5 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns6 ns5 nb ns6 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns7 ns6 nb ns7 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns8 ns7 nb ns8 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns9 ns8 nb ns9 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns10 ns9 nb ns10 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns11 ns10 nb ns11 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns12 ns11 nb ns12 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns13 ns12 nb ns13 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns14 ns13 nb ns14 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns15 ns14 nb ns15 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns16 ns15 nb ns16 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns17 ns16 nb ns17 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns18 ns17 nb ns18 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns19 ns18 nb ns19 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns20 ns19 nb ns20 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns21 ns20 nb ns21 vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xns22 ns21 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Input pair
xm1 d1 inp tail vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8 $ gm/ID 19, pfet_01v8 L1 tt: 4.2 nA/um in fast mode, VSG 0.98 V at ss_cold
xm2 d2 inn tail vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=29 as=29 pd=205.8 ps=205.8

* Mirrors to vc
* Keep these gates small and unbypassed. Each diode node drops about 0.17 V at the step into slow mode,
* and the charge of pa, which the sinking path lacks, lands on vc: about 6 fC with 2/2 devices.
xn1 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 21, nfet_01v8 L2 tt: 210 nA/um in fast mode
xn1o vc d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 d2 d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2o pa d2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp3 pa pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gm/ID 14, pfet_01v8 L2 tt: 210 nA/um in fast mode
xp3o vc pa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Supply bypass of the reference gate
* Only ib, a 10 uA node, is bypassed. A capacitor on a nanoampere node slews for hundreds of
* microseconds after the step into slow mode and pours its charge onto vc.
xcbib vdd ib sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Preset switch
xpre vc preset vref vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Power-down pulls
xoff_ib ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_ps ps en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_nb nb en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_pa pa en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_d1 d1 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff_d2 d2 en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends afe_servo_ota
