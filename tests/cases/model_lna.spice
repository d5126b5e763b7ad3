* afe_lna in the form of an extraction, for the model bench's noise groups
.subckt afe_lna vdd vss en ib vcm inp inn outp outn
X0 cms cmg sky130_fd_pr__cap_mim_m3_1 l=15 w=15
X1 ib en vdd vdd sky130_fd_pr__pfet_01v8 ad=0.36 pd=2.72 as=0.36 ps=2.72 w=1 l=0.5
X2 sfp nref outp vss sky130_fd_pr__nfet_01v8 ad=50.4 pd=280.72 as=25.2 ps=140.36 w=140 l=8
X3 outp inn s2 vdd sky130_fd_pr__pfet_01v8_lvt ad=18 pd=100.36 as=36 ps=200.72 w=100 l=1
X4 s1 inp outn vdd sky130_fd_pr__pfet_01v8_lvt ad=18 pd=100.36 as=36 ps=200.72 w=100 l=1
X5 s2 tail vss sky130_fd_pr__res_high_po_5p73 l=0.5
X6 s1 tail vss sky130_fd_pr__res_high_po_5p73 l=0.5
X7 sfp vss vss sky130_fd_pr__res_high_po_1p41 l=4.2
X8 outn nref sfn vss sky130_fd_pr__nfet_01v8 ad=25.2 pd=140.36 as=25.2 ps=140.36 w=140 l=8
X9 sfn vss vss sky130_fd_pr__res_high_po_1p41 l=4.2
X10 scp cmg outp vss sky130_fd_pr__nfet_01v8 ad=10.08 pd=56.36 as=20.16 ps=112.72 w=56 l=8
X11 scp vss vss sky130_fd_pr__res_high_po_1p41 l=4.2
X12 outp cms vss sky130_fd_pr__res_high_po_1p41 l=10.5
X13 outn cms vss sky130_fd_pr__res_high_po_1p41 l=10.5
X14 vdd ib tail vdd sky130_fd_pr__pfet_01v8_lvt ad=18 pd=100.36 as=18 ps=100.36 w=100 l=2
X15 nrs vss vss sky130_fd_pr__res_high_po_1p41 l=4.2
X16 nref nref nrs vss sky130_fd_pr__nfet_01v8 ad=23.2 pd=164.64 as=23.2 ps=164.64 w=80 l=8
X17 vss vss vss sky130_fd_pr__res_high_po_5p73 l=0.5
X18 da cms ct ct sky130_fd_pr__pfet_01v8_lvt ad=0.54 pd=3.36 as=0.54 ps=3.36 w=3 l=2
C0 outp vss 12.5f
.ends afe_lna
