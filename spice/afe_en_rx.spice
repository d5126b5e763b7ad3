* afe_en_rx enable receiver with hysteresis

* Junction areas on every MOSFET: ad=as=0.29*W, pd=ps=2*(W+0.29*nf)

.subckt afe_en_rx vdd vss in out

* Schmitt trigger, as in afe_clock_rx with longer PMOS
* The pin may rise over a microsecond, and the enable net switches about 2 pF; without hysteresis the
* rail step of that edge could throw the input back across the threshold.
xp1 p1 in vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp2 inb in p1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.25 ad=0.87 as=0.87 pd=6.58 ps=6.58
xp3 p1 inb vss vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.25 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ sets the falling threshold
xn1 n1 in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn2 inb in n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xn3 n1 inb vdd vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ sets the rising threshold

* Driver chain, a taper of about 4 into the enable net

* Every PMOS is 0.25 um long, because a 0.15 um pfet_01v8 leaks about 50 nA per um at ff_hot, and
* the receiver is powered while the chip sleeps.
xd1p d1 inb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xd1n d1 inb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xd2p d2 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.25 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xd2n d2 d1 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xd3p out d2 vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=0.25 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32
xd3n out d2 vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16
.ends afe_en_rx
