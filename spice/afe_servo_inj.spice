* afe_servo_inj servo injection and servo capacitor

* Junction areas on every MOSFET: ad=as=0.29*W, pd=ps=2*(W+0.29*nf)

.subckt afe_servo_inj vdd vss en ib settle vc vref outp outn

* Reference diode, 10 uA
xpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=2 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ gm/ID 12, pfet_01v8_lvt L2 tt: 167 nA/um
xpb_off ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls the bias gate to vdd while en is low

* Split tail, 50 uA per side
xpt1 s1 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=30 ad=87 as=87 pd=617.4 ps=617.4 $ 1:5 of the diode, gm/ID 15 at ss_cold for VSD near 0.2 V
xpt2 s2 ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=300 l=2 nf=30 ad=87 as=87 pd=617.4 ps=617.4

* Degenerated pair
* The vc side drains into outp, so that vc above vref steers more current into outn.
* Bulk on vdd adds body effect at low vc, which keeps the pair saturated at ff_hot.
xmp1 outp vc s1 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48 $ gm/ID 9.6, pfet_01v8_lvt L1 tt: 0.83 uA/um
xmp2 outn vf s2 vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=1 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xrs1 s1 sm vss sky130_fd_pr__res_high_po w=1.41 l=15.5 $ R_S/2 with 1/gm sets Gm_inj near 0.16 mS
xrs2 sm s2 vss sky130_fd_pr__res_high_po w=1.41 l=15.5

* Reference filter near 10 kHz
xrf1 vref f1 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf2 f1 f2 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf3 f2 f3 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf4 f3 f4 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf5 f4 f5 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf6 f5 f6 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf7 f6 f7 vss sky130_fd_pr__res_high_po w=0.35 l=200
xrf8 f7 vf vss sky130_fd_pr__res_high_po w=0.35 l=200
xcf1 vf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf2 vf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf3 vf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf4 vf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf5 vf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcf6 vf vss sky130_fd_pr__cap_mim_m3_1 w=29 l=29

* Filter bypass until ready
xsf vref settle vf vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Servo capacitor Cs, 10 pF, from vc to the filtered reference
* vref_srv rises by about 4% as the rail goes from 1.62 to 1.98 V. With Cs to vss the slow servo had to
* follow all of that on vc, and a rail still rising after ready left 19 mV at the output (ff_hot). With Cs
* to vf it holds vc - vf, so vc rides on the reference and only the rail's share of the bridge signal is
* left to follow. The bottom plate goes on vf, which already carries the filter's 10 pF.
xcs1 vc vf sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcs2 vc vf sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcs3 vc vf sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcs4 vc vf sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcs5 vc vf sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcs6 vc vf sky130_fd_pr__cap_mim_m3_1 w=29 l=29

.ends afe_servo_inj
