* afe_lna low-noise input stage

* Junction areas on every MOSFET: ad=as=0.29*W, pd=ps=2*(W+0.29*nf)

.subckt afe_lna vdd vss en ib vcm inp inn outp outn

* Enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Reference diode, 10 uA
xpd ib ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ gm/ID 8, pfet_01v8_lvt L2 tt: 0.62 uA/um
xpd_off ib en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Tail, 750 uA
xpt tail ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1200 l=2 nf=120 ad=348 as=348 pd=2469.6 ps=2469.6 $ 75 times the diode, VSD 0.53 V left at ss_cold

* Sink reference, 57 uA
* The reference runs at 5.7 times I_B so that the 50 pF of sink gates settles within about 2 us of enable.
xpr nref ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=91.2 l=2 nf=12 ad=26.448 as=26.448 pd=189.36 ps=189.36
xnr nref nref nrs vss sky130_fd_pr__nfet_01v8 w=80 l=8 nf=8 ad=23.2 as=23.2 pd=164.64 ps=164.64 $ gm/ID 10, nfet_01v8 L8 tt: 0.57 uA/um
xrnr nrs vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ unit degeneration resistor, 1.25 kohm
xnr_off nref enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Input pair with R_S/2 legs
* The inp device drains into outn, so that the stage is non-inverting in the differential sense.
* Bulk on vdd lifts the sources by the body effect, which keeps the pair out of triode at ff_hot.
xm1 outn inp s1 vdd sky130_fd_pr__pfet_01v8_lvt w=2000 l=1 nf=200 ad=580 as=580 pd=4116 ps=4116 $ gm/ID 14, pfet_01v8_lvt L1 tt: 0.19 uA/um, 1/gm 187 ohm
xm2 outp inn s2 vdd sky130_fd_pr__pfet_01v8_lvt w=2000 l=1 nf=200 ad=580 as=580 pd=4116 ps=4116
xrs1a s1 tail vss sky130_fd_pr__res_high_po w=5.73 l=0.52 $ four in parallel, 25 ohm; 0.52 um keeps the body 0.35 um between contacts
xrs1b s1 tail vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrs1c s1 tail vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrs1d s1 tail vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrs2a s2 tail vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrs2b s2 tail vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrs2c s2 tail vss sky130_fd_pr__res_high_po w=5.73 l=0.52
xrs2d s2 tail vss sky130_fd_pr__res_high_po w=5.73 l=0.52

* Fixed sinks, 400 uA
* Source degeneration of 70 mV lowers the sinks' noise below that of an undegenerated device with 0.3 V of overdrive,
* and leaves saturation margin at ff_hot, where I_B is 35% higher.
xnfp outp nref sfp vss sky130_fd_pr__nfet_01v8 w=560 l=8 nf=56 ad=162.4 as=162.4 pd=1152.48 ps=1152.48 $ 4480 um2, seven times the reference
xnfn outn nref sfn vss sky130_fd_pr__nfet_01v8 w=560 l=8 nf=56 ad=162.4 as=162.4 pd=1152.48 ps=1152.48
xrfp1 sfp vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2 $ seven units, 178 ohm
xrfp2 sfp vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfp3 sfp vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfp4 sfp vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfp5 sfp vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfp6 sfp vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfp7 sfp vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfn1 sfn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfn2 sfn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfn3 sfn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfn4 sfn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfn5 sfn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfn6 sfn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrfn7 sfn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2

* CMFB sinks, 25 uA nominal
xncp outp cmg scp vss sky130_fd_pr__nfet_01v8 w=56 l=8 nf=6 ad=16.24 as=16.24 pd=115.48 ps=115.48 $ a tenth of the fixed sink
xncn outn cmg scn vss sky130_fd_pr__nfet_01v8 w=56 l=8 nf=6 ad=16.24 as=16.24 pd=115.48 ps=115.48
xrcp scp vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2
xrcn scn vss vss sky130_fd_pr__res_high_po w=1.41 l=4.2

* Load resistors to the sense node
xrlp outp cms vss sky130_fd_pr__res_high_po w=1.41 l=10.5 $ 2.7 kohm, 2.07 kohm per side with the pair output resistance
xrln outn cms vss sky130_fd_pr__res_high_po w=1.41 l=10.5

* CMFB amplifier
* A second stage drives the sink gates, because a PMOS pair sensing 0.40 V cannot hold a drain at the 0.7 V that the sinks need at ff_hot.
xct ct ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6.4 l=2 nf=1 ad=1.856 as=1.856 pd=13.38 ps=13.38 $ 4 uA
xca da cms ct ct sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ gm/ID 10, pfet_01v8_lvt L2 tt: 0.32 uA/um
xcb db vcm ct ct sky130_fd_pr__pfet_01v8_lvt w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xnda da da vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16 $ gm/ID 17, nfet_01v8_lvt L2 tt: 0.5 uA/um
xndb db db vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=1.16 as=1.16 pd=9.16 ps=9.16
xn2 cmg da vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=2 nf=5 ad=2.9 as=2.9 pd=22.9 ps=22.9 $ five fingers of the diode's two, 5 uA
xp2 cmg ib vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 5 uA

* Miller capacitor from the sense node to the sink gates, which splits the CMFB poles
* Without it the second pole near 300 kHz left 44 degrees of margin at ss_cold.
xcmc cms cmg sky130_fd_pr__cap_mim_m3_1 w=15 l=15

* Power-down clamps
xcmg_off cmg enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xda_off da enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdb_off db enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends afe_lna
