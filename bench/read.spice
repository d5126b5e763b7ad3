* athmr-afe sensor tone read through wake-up
.include ../spice/afe_core.spice
.include board.inc
.include mcu.inc
.param imbalance=0.01 bridge_noise=1 t_en=1u t_clk=1.5u clock_cycles=60 t_marker=24.5u

* 1 mV, 100 kHz tone in series with the positive bridge arm
vsig inp bp dc 0 sin(0 1m 100k)
xdut vdd 0 clk en inp inn brg outp outn ready afe_core

.tran 10n 100u 0 100n
.control
save outp outn inp inn
run
wrdata read.dat v(outp) v(outn) v(inp) v(inn)
.endc
.end
