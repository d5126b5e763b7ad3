* athmr-afe power-up with en tied to a ramping rail
.include ../spice/afe_core.spice
.include gpio_rail.inc
.param imbalance=0.0108 bridge_noise=1 t_ramp=10u

* The clock runs from the rail at 0.6 V, below which neither the GPIO stage nor the receiver can switch,
* to 45 us after the rail reaches 1.62 V, twice the sequence's 21 us from bias-good. The step marker runs
* while the sequencer can count, from the rail at 1.40 V, below bias-good's falling threshold at every
* corner, to t_marker in 50 ns steps, and in 100 ns steps to the end of the clock. Without it, at ss_cold,
* bias-good rose 6 us late and the extracted sequencer restarted in the transient, so ready never came.
.param t_marker_start={t_ramp*1.40/vdd} t_marker={t_ramp*min(1, 1.62/vdd)+40e-6}
.param t_clk={t_ramp*0.6/vdd} clock_cycles={floor((t_marker-t_clk+5e-6)*1e6)}

* Rail shared with the CPU, from 0 V to the corner's supply in t_ramp
* The CPU's own current pulses are left out, because the microcontroller sits in its power-on reset
* through the ramp.
vsupply rail 0 pwl(0 0 {t_ramp} {vdd})
rrail rail rail_l 1
lrail rail_l vdd 2n

* en tied to the rail through 100 ohm, as a GPIO that comes up high
ren rail en 100

* Sensor bridge and ADC load
rb1 brg bp {240*(1-imbalance)} noisy={bridge_noise}
rb2 bp 0 {240*(1+imbalance)} noisy={bridge_noise}
rb3 brg inn {240*(1+imbalance)} noisy={bridge_noise}
rb4 inn 0 {240*(1-imbalance)} noisy={bridge_noise}
cadcp outp 0 5p
cadcn outn 0 5p

vsig inp bp dc 0
xdut vdd 0 clk en inp inn brg outp outn ready afe_core

* Time-step markers: 50 ns from t_marker_start to t_marker, then 100 ns to the end of the clock
vstep step_marker 0 pulse(0 1 {t_marker_start} 1n 1n 23n 50n {20*(t_marker-t_marker_start)*1e6})
rstep step_marker 0 1meg
vhold hold_marker 0 pulse(0 1 {t_marker} 1n 1n 48n 100n {10*(t_clk+clock_cycles*1e-6-t_marker)*1e6})
rhold hold_marker 0 1meg

* KLU as in the wake bench; the markers set the step while the clock runs, the 3 ms tail only the servo
.option klu
.tran 20n {t_ramp+3m} 0 5u
.control
save outp outn ready rail xdut.xanalog.vc xdut.bgood
run

* Print the analysis time and time points for the record of the pass's time
rusage time tranpoints
wrdata ramp.dat v(outp) v(outn) v(rail) v(ready)
wrdata servo.dat v(xdut.xanalog.vc) v(xdut.bgood)
.endc
.end
