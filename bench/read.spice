* athmr-afe sensor tone read through wake-up
.include ../spice/afe_core.spice
.include board.inc
.include mcu.inc
.param imbalance=0.0108 bridge_noise=1 t_en=1u t_clk=1.5u cpu_cycles=60

* Keep the clock running to the end of the run, so that a clock left running after ready is covered
.param t_stop=100u clock_cycles={floor((t_stop-t_clk)*1e6)}

* 1 mV, 100 kHz tone in series with the positive bridge arm
vsig inp bp dc 0 sin(0 1m 100k)
xdut vdd 0 clk en inp inn brg outp outn ready afe_core

* KLU solves this transient to the same figures as the default Sparse 1.3, in about 30% less time
* (ngspice's .noise does not take it, so it is set here and not for every bench)
.option klu
.tran 10n {t_stop} 0 100n
.control
save outp outn inp inn
run

* Print the analysis time and time points for the record of the pass's time
rusage time tranpoints
wrdata read.dat v(outp) v(outn) v(inp) v(inn)
.endc
.end
