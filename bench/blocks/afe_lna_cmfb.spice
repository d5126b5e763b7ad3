* afe_lna common-mode loop gain
.include $ROOT/spice/afe_lna.spice

* Supply and enable
vdd vdd 0 {vdd}
ven en vdd 0

* Bias sink, PTAT over res_high_po as in afe_bias
bptat ptat 0 v = 0.1*(temper+273.15)/300.15
xrb ptat rb 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
vrb rb 0 0
fib1 ib1 0 vrb 1
fib2 ib2 0 vrb 1

* Common-mode reference through its string resistance
vcm cm_src 0 0.4
rcm cm_src vcm 30k

* Bridge mid-points, 5 mV imbalance
vbrg brg 0 0.5
rtp brg inp 237.6
rbp inp 0 242.4
rtn brg inn 242.4
rbn inn 0 237.6

* Two stages with the afe_gain input resistors, wiring and servo injection
x1 vdd 0 en ib1 vcm inp inn o1p o1n afe_lna
x2 vdd 0 en ib2 vcm inp inn o2p o2n afe_lna
vvg vg 0 0.42
xr1p o1p vg 0 sky130_fd_pr__res_high_po w=1.41 l=77
xr1n o1n vg 0 sky130_fd_pr__res_high_po w=1.41 l=77
xr2p o2p vg 0 sky130_fd_pr__res_high_po w=1.41 l=77
xr2n o2n vg 0 sky130_fd_pr__res_high_po w=1.41 l=77
c1p o1p 0 0.3p
c1n o1n 0 0.3p
c2p o2p 0 0.3p
c2n o2n 0 0.3p
finj1p 0 o1p vrb 5
finj1n 0 o1n vrb 5
finj2p 0 o2p vrb 5
finj2n 0 o2n vrb 5

* Loop break at the CMFB sink gates
* An AC source drives the gate node through 1 F, so the loop stays closed at DC and is open in .ac.
* Stage 2 also has its sense node held by 1 F, so its source current is the node's own admittance with no return.
* The loop gain is then T = i1/i2 - 1, with i1 and i2 the source currents of stages 1 and 2.
vinj1 inj1 0 dc 0 ac 1
cbrk1 inj1 x1.cmg 1
vinj2 inj2 0 dc 0 ac 1
cbrk2 inj2 x2.cmg 1
chold2 x2.cms 0 1

.control
ac dec 40 10 1g
let t = i(vinj1)/i(vinj2) - 1
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac t0_db find tdb at=100
meas ac ph0 find tph at=100
meas ac fu when tdb=0 fall=1
meas ac ph_u find tph when tdb=0 fall=1
let pm = 180 + ph_u
let fu_mhz = fu/1e6
echo "cmfb_dc_gain_db = $&t0_db"
echo "cmfb_unity_mhz = $&fu_mhz"
echo "cmfb_pm_deg = $&pm"
echo "cmfb_phase_100hz_deg = $&ph0"
.endc
.end
