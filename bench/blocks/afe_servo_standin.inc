* afe_servo loop stand-ins

* Closed servo loop around stand-ins of the LNA and later stages
.subckt servo_loop vdd en_src pre_src fast_src mid_src settle_src vout vc sign=1 acmag=0
ren en_src en 1k
rpre pre_src preset 1k
rfast fast_src fast 1k
rmid mid_src mid 1k
rsettle settle_src settle 1k

* Reference, and bias sinks that follow en
vref vref_src 0 0.4
rref vref_src vref 30k
gota ib_ota 0 en 0 {10u/vdd}
ginj ib_inj 0 en 0 {10u/vdd}

* LNA outputs with the imbalance as an offset current, 50 mV differential
vx1 x1 0 0.4
rlp x1p x1 2k
rln x1n x1 2k
ioffp 0 x1p dc {sign*12.5u} ac {acmag}
ioffn x1n 0 dc {sign*12.5u} ac {acmag}

* Later stages, gain 5 and a 5 MHz pole into the ADC load
vcm cm 0 0.5
eop opi cm x1p x1n 2.5
eon oni cm x1n x1p 2.5
rop opi outp 1k
ron oni outn 1k
cop outp 0 32p
con outn 0 32p
evout vout 0 outp outn 1

xota vdd 0 en ib_ota preset fast mid outp outn vc vref afe_servo_ota
xinj vdd 0 en ib_inj settle vc vref x1p x1n afe_servo_inj
.ends servo_loop
