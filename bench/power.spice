* athmr-afe supply current asleep and awake
.include ../spice/afe_core.spice
.include board.inc
.include mcu.inc
.param imbalance=0.0108 bridge_noise=1 t_en=20u t_clk=20.5u clock_cycles=40 cpu_cycles=40

* Pin currents: the chip's supply, and the bridge current to subtract
vpin vdd vdd_chip 0
vsense brg_pin brg 0
vsig inp bp dc 0
xdut vdd_chip 0 clk en inp inn brg_pin outp outn ready afe_core

* KLU solves this transient to the same figures as the default Sparse 1.3, in about 30% less time
* (ngspice's .noise does not take it, so it is set here and not for every bench)
.option klu
.tran 20n 70u 0 0.2u
.control
run

* Print the analysis time and time points for the record of the pass's time
rusage time tranpoints
meas tran sleep avg i(vpin) from=5u to=19u
meas tran awake avg i(vpin) from=55u to=65u
meas tran bridge avg i(vsense) from=55u to=65u
let i_sleep_ua = sleep*1e6
let i_active_ma = (awake-bridge)*1e3
let i_bridge_ma = bridge*1e3
echo "i_sleep_ua = $&i_sleep_ua"
echo "i_active_ma = $&i_active_ma"
echo "i_bridge_ma = $&i_bridge_ma"
.endc
.end
