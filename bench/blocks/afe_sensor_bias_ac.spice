* afe_sensor_bias loop gain and supply rejection
.include $ROOT/spice/afe_sensor_bias.spice

* Supplies: stage 1 on a clean rail, stage 2 with ripple on its own rail
vdd vdd 0 {vdd}
vdd2 vdd2 0 dc {vdd} ac 1
ven en vdd 0
ven2 en2 vdd2 0
vpre preset 0 0

* Bias sinks, PTAT over res_high_po
bptat ptat 0 v = 0.1*(temper+273.15)/300.15
xrb ptat rb 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
vrb rb 0 0
fib1 ib1 0 vrb 1
fib2 ib2 0 vrb 1
fib3 ib3 0 vrb 1

* Reference through its string resistance
vref ref_src 0 0.5
rref ref_src vref 30k

* Stage 1 and 3: loop gain, bridge as 240 ohm with wiring
* The gate node is driven through 1 F, so the loop stays closed at DC and is open in .ac.
* Stage 3 also holds brg through 1 F, so its source current is the gate node's admittance without the return.
* T = i1/i3 - 1. Holding brg also removes the Miller part of the pass device's gate-drain capacitance from i3,
* so the figure is a close estimate rather than an exact break.
x1 vdd 0 en ib1 vref preset b1 afe_sensor_bias
rl1 b1 0 240
cl1 b1 0 20p
vinj1 inj1 0 dc 0 ac 1
cbrk1 inj1 x1.g 1
x3 vdd 0 en ib3 vref preset b3 afe_sensor_bias
rl3 b3 0 240
cl3 b3 0 20p
vinj3 inj3 0 dc 0 ac 1
cbrk3 inj3 x3.g 1
chold3 b3 0 1

* Stage 2: supply ripple to brg
x2 vdd2 0 en2 ib2 vref preset b2 afe_sensor_bias
rl2 b2 0 240
cl2 b2 0 20p

.control
op
let vb = v(b1)
echo "brg_v = $&vb"
ac dec 40 100 1g
let t = i(vinj1)/i(vinj3) - 1
let tdb = db(t)
let tph = 180*cph(t)/pi
meas ac t0_db find tdb at=1k
meas ac ph0 find tph at=1k
meas ac fu when tdb=0 fall=1
meas ac ph_u find tph when tdb=0 fall=1
let pm = 180 + ph_u
let fu_mhz = fu/1e6
echo "loop_dc_gain_db = $&t0_db"
echo "loop_phase_1k_deg = $&ph0"
echo "loop_unity_mhz = $&fu_mhz"
echo "loop_pm_deg = $&pm"
let psr = db(v(b2))
meas ac psr_1k find psr at=1k
meas ac psr_100k find psr at=100k
meas ac psr_1m find psr at=1meg
meas ac psr_worst max psr from=1k to=1meg
echo "psr_worst_db = $&psr_worst"
.endc
.end
