* afe_buffer class-AB output buffer
.subckt afe_buffer vdd vss en ib in out

* junction rule: ad=as=0.29*W, pd=ps=2*(W+0.29*nf)

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias diode and power-down pulls
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ gm/ID 12, pfet_01v8_lvt L1 tt: 0.40 uA/um
xoffb ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp gp en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffc vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffa mir enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffx x enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn vbon enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffo vbop en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair, out on the mirror side closes the loop
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ 2 x bias diode, 20 uA
xm1 mir out tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=3 ad=7.25 as=7.25 pd=51.74 ps=51.74 $ gm/ID 12, pfet_01v8_lvt L1 tt: 0.40 uA/um
xm2 x in tail vdd sky130_fd_pr__pfet_01v8_lvt w=25 l=1 nf=3 ad=7.25 as=7.25 pd=51.74 ps=51.74
xm3 mir mir vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 15, nfet_01v8_lvt L1 tt: 1.7 uA/um
xm4 x mir vss vss sky130_fd_pr__nfet_01v8_lvt w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmkc x vbon skc vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16
xmk skc snd vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=0.5 nf=2 ad=2.03 as=2.03 pd=15.16 ps=15.16 $ sinks the control current, 2 x Mnd

* push-pull output, cascoded for gain
xmn sn x vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.5 nf=12 ad=12.18 as=12.18 pd=90.96 ps=90.96 $ gm/ID 16, nfet_01v8_lvt L0.5 tt: 2.7 uA/um, 120 uA
xmnc out vbon sn vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.5 nf=6 ad=12.18 as=12.18 pd=87.48 ps=87.48
xmpc out vbop sp vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96
xmp sp gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=120 l=0.5 nf=12 ad=34.8 as=34.8 pd=246.96 ps=246.96 $ gm/ID 10, pfet_01v8_lvt L0.5 tt: 1.0 uA/um
xmpd xpd gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ Mp is 6 x this diode
xmpdc gp vbop xpd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ copies the Mp drain voltage

* class-AB control, translinear with the reference stack
xmc gp vbn x vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ gm/ID 20, nfet_01v8_lvt L0.5 tt: 0.93 uA/um, 20 uA
xmbs vbn ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74
xmcd vbn vbn snd vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ half of Mc
xmndc snd vbon snc vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ Mnd at the drain voltage of Mn
xmnd snc snd vss vss sky130_fd_pr__nfet_01v8_lvt w=3.5 l=0.5 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ Mn/12, same finger width

* output cascode bias
xmbo vbon ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=2 ad=3.48 as=3.48 pd=25.16 ps=25.16 $ 5 uA
xmbon vbon vbon vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08 $ strong inversion, VGS about 0.2 V above the cascode
xmbom vbop vbon vss vss sky130_fd_pr__nfet_01v8_lvt w=0.75 l=2 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmbop vbop vbop vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion, VSG about 0.3 V above the cascode

.ends afe_buffer
