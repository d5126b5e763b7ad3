* afe_lna input-referred noise
.include $ROOT/spice/afe_lna.spice

* Supply and enable
vdd vdd 0 {vdd}
ven en vdd 0

* Bias sink, PTAT over res_high_po as in afe_bias
bptat ptat 0 v = 0.1*(temper+273.15)/300.15
xrb ptat rb 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
vrb rb 0 0
fib ib 0 vrb 1

* Common-mode reference through its string resistance
vcm cm_src 0 0.4
rcm cm_src vcm 30k

* Noiseless bridge, 5 mV imbalance
vbrg brg 0 0.5
rtp brg mp 237.6 noisy=0
rbp mp 0 242.4 noisy=0
rtn brg mn 242.4 noisy=0
rbn mn 0 237.6 noisy=0
vsig mp inp dc 0 ac 1

* Stage with the afe_gain input resistors and wiring
x1 vdd 0 en ib vcm inp mn outp outn afe_lna
vvg vg 0 0.42
xrinp outp vg 0 sky130_fd_pr__res_high_po w=1.41 l=77
xrinn outn vg 0 sky130_fd_pr__res_high_po w=1.41 l=77
cp outp 0 0.3p
cn outn 0 0.3p

* Servo injection, 5 I_B into each output
finjp 0 outp vrb 5
finjn 0 outn vrb 5

.control
noise v(outp,outn) vsig dec 20 1k 10meg
setplot noise1
* Read 100 kHz, 10 kHz and 1 MHz off the 20-per-decade grid
let vn = inoise_spectrum*1e9
let f100k = frequency[40]
let vn_nv = vn[40]
let vn10k_nv = vn[20]
let vn1m_nv = vn[60]
echo "f_check_hz = $&f100k"
echo "vn_nv = $&vn_nv"
echo "vn_10k_nv = $&vn10k_nv"
echo "vn_1m_nv = $&vn1m_nv"
.endc
.end
