* athmr-afe loop-gain environment
.include board.inc
.param imbalance=0.0108 bridge_noise=1
vsig inp bp dc 0
xdut vdd 0 en preset fast mid settle inp inn brg outp outn bgood afe_analog
cbgood bgood 0 50f
.nodeset v(xdut.vc)=0.5

* Enable high and modes held through resistors, at the slow state unless a loop sets mode_fast or
* mode_mid; mode_settle goes with them, as the sequencer holds settle high through fast and mid
ven en_src 0 {vdd}
ren en_src en 1k
rpreset preset 0 10k
vfast fast_src 0 {mode_fast*vdd}
rfast fast_src fast 10k
vmid mid_src 0 {mode_mid*vdd}
rmid mid_src mid 10k
vsettle settle_src 0 {mode_settle*vdd}
rsettle settle_src settle 10k
