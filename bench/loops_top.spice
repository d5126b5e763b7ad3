* athmr-afe loop-gain environment, slow state
.include board.inc
.include slow_state.inc
.param imbalance=0.01 bridge_noise=1
vsig inp bp dc 0
xdut vdd 0 en preset fast mid settle inp inn brg outp outn afe_analog
.nodeset v(xdut.vc)=0.5
