* afe_gain gain stage
.subckt afe_gain vdd vss en ib vcm inp inn outp outn

* feedback resistors, trimmed by the LNA output resistance
.param rin=18k rf=100k

* res_high_po w=1.41 at tt: 278 ohm of heads plus 230.3 ohm/um
.param rlen0=278 rperum=230.3

* junction rule: ad=as=0.29*W, pd=ps=2*(W+0.29*nf)

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bias diode and power-down pulls
xmpb ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74 $ gm/ID 12, pfet_01v8_lvt L1 tt: 0.40 uA/um
xoffb ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffg pg en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffp vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffx cmx enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xofff cf enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input resistors and feedback, crossed for a non-inverting differential gain
xrinn inn ga vss sky130_fd_pr__res_high_po w=1.41 l={(rin-rlen0)/rperum}
xrinp inp gb vss sky130_fd_pr__res_high_po w=1.41 l={(rin-rlen0)/rperum}
xrfp outp ga vss sky130_fd_pr__res_high_po w=1.41 l={(rf-rlen0)/rperum}
xrfn outn gb vss sky130_fd_pr__res_high_po w=1.41 l={(rf-rlen0)/rperum}
xcfp outp ga sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ cancels the input-gate pole of the divider
xcfn outn gb sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* first stage
xmt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=240 l=1 nf=30 ad=69.6 as=69.6 pd=497.4 ps=497.4 $ 10 x bias diode, 100 uA
xm1 d1a ga tail vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=1 nf=14 ad=36.54 as=36.54 pd=260.12 ps=260.12 $ gm/ID 12, pfet_01v8_lvt L1 tt: 0.40 uA/um
xm2 d1b gb tail vdd sky130_fd_pr__pfet_01v8_lvt w=126 l=1 nf=14 ad=36.54 as=36.54 pd=260.12 ps=260.12
xm3 s3a cmx vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ gm/ID 15, nfet_01v8_lvt L1 tt: 1.7 uA/um, 0.48 V at ff_hot
xm4 s3b cmx vss vss sky130_fd_pr__nfet_01v8_lvt w=30 l=1 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74
xm3c d1a vbnc s3a vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74 $ same drain voltage as M6
xm4c d1b vbnc s3b vss sky130_fd_pr__nfet_01v8_lvt w=30 l=0.5 nf=3 ad=8.7 as=8.7 pd=61.74 ps=61.74

* load common mode sensed by resistors, bypassed to keep its loop fast
xrcma d1a cmx vss sky130_fd_pr__res_high_po w=0.35 l=400
xrcmb d1b cmx vss sky130_fd_pr__res_high_po w=0.35 l=400
xccma d1a cmx sky130_fd_pr__cap_mim_m3_1 w=12 l=12
xccmb d1b cmx sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* second stage, mirrored from the first-stage loads
xm6a s6a d1a vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ 1.6 x M3 at the same density, 80 uA
xm6b s6b d1b vss vss sky130_fd_pr__nfet_01v8_lvt w=48 l=1 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
xm6ca outn vbnc s6a vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48 $ cascode, output resistance
xm6cb outp vbnc s6b vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.5 nf=6 ad=13.92 as=13.92 pd=99.48 ps=99.48
xm7ca outn vbpc x7a vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xm7cb outp vbpc x7b vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=17.4 as=17.4 pd=123.48 ps=123.48
xm7a x7a pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32 $ gm/ID 8, pfet_01v8_lvt L0.5 tt: 2.7 uA/um, short for a fast CMFB pole
xm7b x7b pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.5 nf=4 ad=9.28 as=9.28 pd=66.32 ps=66.32

* Miller compensation with nulling resistors
xrza d1a za vss sky130_fd_pr__res_high_po w=1.41 l=5.3
xrzb d1b zb vss sky130_fd_pr__res_high_po w=1.41 l=5.3
xcca za outn sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xccb zb outp sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* cascode bias
xmpc vbnc ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74
xmbc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ strong inversion, VGS about 0.2 V above the cascode
xmbm vbpc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbp vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong inversion, VSG about 0.25 V above the cascode

* output common-mode feedback, two pairs against vcm
xmta ta ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74
xmtb tb ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=1 nf=3 ad=6.96 as=6.96 pd=49.74 ps=49.74
xm8a cf outp ta vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ gm/ID 13, pfet_01v8_lvt L1 tt: 0.3 uA/um
xm9a cd vcm ta vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm8b cf outn tb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm9b cd vcm tb vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16
xm13 s13 cf vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ gm/ID 12, nfet_01v8_lvt L2 tt: 1.5 uA/um
xm13d cd cd vss vss sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches the drain voltage of the vcm side
xm14 s14 cf vss vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ 2 x, 20 uA
xm13c cf vbnc s13 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ M13 and M14 at the same drain voltage
xm14c pg vbnc s14 vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm12 x12 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ M7 is 4 x this diode
xm12c pg vbpc x12 vdd sky130_fd_pr__pfet_01v8_lvt w=15 l=0.5 nf=2 ad=4.35 as=4.35 pd=31.16 ps=31.16 $ copies the M7 drain voltage

.ends afe_gain
