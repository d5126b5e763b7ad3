* afe_lna gain, bandwidth and output resistance
.include $ROOT/spice/afe_lna.spice

* Supply and enable
vdd vdd 0 {vdd}
ven en_src 0 {vdd}
ren en_src en 1k

* Bias sink, PTAT over res_high_po as in afe_bias
* I_B is 0.1 V times T/300 K over a nominal 10 kohm of res_high_po, so it follows the corner as the beta multiplier does.
bptat ptat 0 v = 0.1*(temper+273.15)/300.15
xrb ptat rb 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
vrb rb 0 0
fib1 ib1 0 vrb 1
fib2 ib2 0 vrb 1

* Common-mode reference through its string resistance
vcm cm_src 0 0.4
rcm cm_src vcm 30k

* Bridges, 5 mV imbalance, signal in series with the inp leg
vbrg brg 0 0.5
rt1p brg m1p 237.6
rb1p m1p 0 242.4
rt1n brg m1n 242.4
rb1n m1n 0 237.6
vsig1 m1p inp1 dc 0 ac 1
rt2p brg m2p 237.6
rb2p m2p 0 242.4
rt2n brg m2n 242.4
rb2n m2n 0 237.6
vsig2 m2p inp2 dc 0 ac 1

* Loaded stage: afe_gain input resistors into its virtual node
x1 vdd 0 en ib1 vcm inp1 m1n o1p o1n afe_lna
vvg vg 0 0.42
vl1p o1p l1p 0
vl1n o1n l1n 0
xrin1p l1p vg 0 sky130_fd_pr__res_high_po w=1.41 l=77
xrin1n l1n vg 0 sky130_fd_pr__res_high_po w=1.41 l=77
c1p o1p 0 0.3p
c1n o1n 0 0.3p

* Open-circuit stage
x2 vdd 0 en ib2 vcm inp2 m2n o2p o2n afe_lna
c2p o2p 0 0.3p
c2n o2n 0 0.3p

* Servo injection, 5 I_B into each output
finj1p 0 o1p vrb 5
finj1n 0 o1n vrb 5
finj2p 0 o2p vrb 5
finj2n 0 o2n vrb 5

.control
save all

* Operating point
op
let ib_ua = i(vrb)*1e6
let idd_ma = -i(vdd)*1e3/2
let cm1 = (v(o1p)+v(o1n))/2
let cm2 = (v(o2p)+v(o2n))/2
let cm_err_mv = (max(abs(cm1-0.4), abs(cm2-0.4)))*1e3
let vdiff_mv = (v(o2p)-v(o2n))*1e3
let vtail = v(x2.tail)
let vcmg = v(x2.cmg)
let vnref = v(x2.nref)
let vib = v(ib2)
echo "ib_ua = $&ib_ua"
echo "idd_ma = $&idd_ma"
echo "cm_loaded_v = $&cm1"
echo "cm_open_v = $&cm2"
echo "cm_err_mv = $&cm_err_mv"
echo "vdiff_open_mv = $&vdiff_mv"
echo "v_tail = $&vtail"
echo "v_cmg = $&vcmg"
echo "v_nref = $&vnref"
echo "v_ib = $&vib"

* Gain, bandwidth and output resistance
ac dec 40 1k 1g
let a1 = v(o1p)-v(o1n)
let a2 = v(o2p)-v(o2n)
let il = i(vl1p)-i(vl1n)
let rout = (a2-a1)/il
let a1db = db(a1)
let a2db = db(a2)
meas ac gain_open_db find a2db at=100k
meas ac gain_loaded_db find a1db at=100k
meas ac rout_diff find rout at=100k
let rside = real(rout_diff)
echo "rout_side_ohm = $&rside"
let a1ref = gain_loaded_db - 3
meas ac f3db_loaded when a1db=a1ref fall=1
let f3 = f3db_loaded/1e6
echo "f3db_loaded_mhz = $&f3"
let a2ref = gain_open_db - 3
meas ac f3db_open when a2db=a2ref fall=1
.endc
.end
