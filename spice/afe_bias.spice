* afe_bias reference currents and voltages

* Junction areas: ad = as = 0.29 um times the width, pd = ps = 2 (W + 0.29 nf)

.subckt afe_bias vdd vss en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg ib_bg

* Enable complement
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Beta multiplier, K = 4
* gm/ID 12, pfet_01v8_lvt L2 tt: 177 nA/um, so 56 um carries 10 uA; L2 keeps VA near 11 V for the mirrors
xp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6
xp2a nd pg rb vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6
xp2b nd pg rb vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6
xp2c nd pg rb vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6
xp2d nd pg rb vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6
* R_B sets I = dVSG / R_B, about 10 uA at tt
xrb vdd rb vss sky130_fd_pr__res_high_po w=1.41 l=31
* gm/ID 10, nfet_01v8 L4 tt: 1.16 uA/um, 8 um for 10 uA with 0.2 V of saturation margin
xn3 nd nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xn4 pg nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* Start-up: st stays high until the loop carries current
xsu st enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd st nd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsi pg st vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down clamps
xoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffn nd enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffs st enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Reference current sinks, one copy of xn3 for each block except the LNA
xob ib_brg nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xog ib_gain nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xobp ib_bufp nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xobn ib_bufn nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xos ib_srv nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xoi ib_inj nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16
xobg ib_bg nd vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16

* LNA reference: NMOS beta multiplier, K = 4, in weak inversion
* The LNA gain leans on the input pair's gm, so its reference follows UT/R_B: about 0.77 of the tt value at -40 C
* and 1.19 at 85 C. That makes up for the fall of the pair's gm/ID and output resistance at 85 C.
* Its current does not depend on the pfet_01v8_lvt threshold, which moves the main core by 8% between sf and fs.
* The loop runs at 40 uA, because its noise reaches the output through the pair's imbalance, and at 5 uA it raised
* the chain noise to 6.55 nV/rtHz.
xl1 a2 a2 vss vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28 $ gm/ID 20, nfet_01v8 L2 tt: 0.25 uA/um, 40 uA
xl2a d2n a2 rs2 vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
xl2b d2n a2 rs2 vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
xl2c d2n a2 rs2 vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
xl2d d2n a2 rs2 vss sky130_fd_pr__nfet_01v8 w=160 l=2 nf=16 ad=46.4 as=46.4 pd=329.28 ps=329.28
xrla rs2 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.65 $ two of 2.5 kohm, 50 mV at 40 uA
xrlb rs2 vss vss sky130_fd_pr__res_high_po w=1.41 l=9.65
xl3 d2 d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=2 nf=32 ad=64.96 as=64.96 pd=466.56 ps=466.56 $ gm/ID 12, pfet_01v8_lvt L2 tt: 0.18 uA/um
xl4 a2c d2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=2 nf=32 ad=64.96 as=64.96 pd=466.56 ps=466.56

* Cascodes on both sides of the loop
* The main core has none, and its current rises 5 to 8% from 1.62 to 1.98 V, which moved the chain gain by about 0.4 dB.
xl2k d2 vcn2 d2n vss sky130_fd_pr__nfet_01v8 w=64 l=1 nf=16 ad=18.56 as=18.56 pd=137.28 ps=137.28
xl4k a2 vcp2 a2c vdd sky130_fd_pr__pfet_01v8_lvt w=224 l=1 nf=32 ad=64.96 as=64.96 pd=466.56 ps=466.56

* Cascode gates from the main core, which starts first
xpcn vcn2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=14 l=2 nf=2 ad=4.06 as=4.06 pd=29.16 ps=29.16 $ 2.5 uA
xncn vcn2 vcn2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion, about 0.25 V above a cascode's VGS
xncp vcp2 nd vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2.5 uA
xpcp vcp2 vcp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard-Vt diode, more than an lvt VSG below vdd

* Start-up of the LNA reference
* The pull-down is wide because a2 sits only about 0.6 V above vss in weak inversion.
xsu2 st2 enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsd2 st2 a2 vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=5.8 as=5.8 pd=41.16 ps=41.16
xsi2 d2 st2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Power-down clamps of the LNA reference
* The PMOS clamps are 1 um long, since a 0.15 um device leaked 0.3 uA into d2 at 85 C and 1.98 V.
xoffp2 d2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffn2 a2 enb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoffs2 st2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffc2 vcn2 enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoffd2 vcp2 en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* LNA reference sink, cascoded, 10.9 uA at tt as before
xol ol2 a2 vss vss sky130_fd_pr__nfet_01v8 w=43.6 l=2 nf=4 ad=12.64 as=12.64 pd=89.52 ps=89.52 $ 0.272 times xl1
xolk ib_lna vcn2 ol2 vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32

* Reference core: VBG = (VEB + R1 I) / (1 + R1 / Rs), so the PTAT term of R1 cancels the fall of VEB
* Two copies of xp1 give 20 uA; about 9 uA reaches the PNP and 11 uA the strings
xpbga vbg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6
xpbgb vbg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=56 l=2 nf=8 ad=16.24 as=16.24 pd=116.6 ps=116.6
xr1 vbg ve vss sky130_fd_pr__res_high_po w=1.41 l=120
xq1 vss vss ve sky130_fd_pr__pnp_05v5_W3p40L3p40
* Hold vbg against supply steps
xcbg vbg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* Divider strings of 23 unit resistors: 12 above vref_brg, 2 between, 9 below vref_srv
* Taps at 11/23 and 9/23 of vbg (1.03 V at tt) give 0.49 V and 0.40 V
xra vbg vref_brg vss unit_string12
xrb2 vref_brg vref_srv vss unit_string2
xrc vref_srv vss vss unit_string9
xrd vbg vcm2 vss unit_string12
xre vcm2 vcm1 vss unit_string2
xrf vcm1 vss vss unit_string9

* Tap bypass, about 40 kohm times 2 pF
xcref1 vref_brg vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcref2 vref_srv vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcref3 vcm2 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcref4 vcm1 vss sky130_fd_pr__cap_mim_m3_1 w=20 l=20
* Unit resistor strings
.subckt unit_string2 a b sub
xu1 a m1 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu2 m1 b sub sky130_fd_pr__res_high_po w=1.41 l=31.3
.ends unit_string2

.subckt unit_string9 a b sub
xu1 a m1 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu2 m1 m2 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu3 m2 m3 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu4 m3 m4 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu5 m4 m5 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu6 m5 m6 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu7 m6 m7 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu8 m7 m8 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu9 m8 b sub sky130_fd_pr__res_high_po w=1.41 l=31.3
.ends unit_string9

.subckt unit_string12 a b sub
xu1 a m1 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu2 m1 m2 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu3 m2 m3 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu4 m3 m4 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu5 m4 m5 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu6 m5 m6 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu7 m6 m7 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu8 m7 m8 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu9 m8 m9 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu10 m9 m10 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu11 m10 m11 sub sky130_fd_pr__res_high_po w=1.41 l=31.3
xu12 m11 b sub sky130_fd_pr__res_high_po w=1.41 l=31.3
.ends unit_string12
.ends afe_bias

