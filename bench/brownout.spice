* athmr-afe brown-out to 1.0 V while awake
.include ../spice/afe_core.spice
.include gpio_rail.inc
.param imbalance=0.0108 bridge_noise=1 t_en=1u t_clk=1.5u t_dip=40u dip_v=1.0

* The step marker runs from the rail's return, where bias-good can rise again, until the new sequence
* has reached ready (about 26 us after the dip began); the clock stops 5 us after it
.param t_marker_start={t_dip+6e-6} t_marker={t_dip+31e-6} clock_cycles={floor((t_marker-t_clk+5e-6)*1e6)}

* Rail shared with the CPU: up at t = 0, then down to dip_v in 1 us, 5 us there, and back in 1 us
* The CPU's own current pulses are left out, because the microcontroller's brown-out detector holds it
* in reset through the dip.
vsupply rail 0 pwl(0 {vdd} {t_dip} {vdd} {t_dip+1u} {dip_v} {t_dip+6u} {dip_v} {t_dip+7u} {vdd})
rrail rail rail_l 1
lrail rail_l vdd 2n

* en from a GPIO output stage on the rail, high from t_en with a 2 ns edge, so it sags with the rail
ven_in en_in 0 pwl(0 1.98 {t_en} 1.98 {t_en+2n} 0)
xenp en_src en_in rail rail sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xenn en_src en_in 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
ren en_src en 100

* Time-step markers after the dip: 50 ns from the rail's return to t_marker, then 100 ns to the end of
* the clock. Without them the extracted sequencer restarted at ff_hot 10.7 us after bias-good rose again,
* at the step into mid, where nothing in the circuit changed, and ready came 9 us late. The first
* wake-up counted correctly without a marker.
vstep step_marker 0 pulse(0 1 {t_marker_start} 1n 1n 23n 50n {20*(t_marker-t_marker_start)*1e6})
rstep step_marker 0 1meg
vhold hold_marker 0 pulse(0 1 {t_marker} 1n 1n 48n 100n {10*(t_clk+clock_cycles*1e-6-t_marker)*1e6})
rhold hold_marker 0 1meg

* Sensor bridge and ADC load
rb1 brg bp {240*(1-imbalance)} noisy={bridge_noise}
rb2 bp 0 {240*(1+imbalance)} noisy={bridge_noise}
rb3 brg inn {240*(1+imbalance)} noisy={bridge_noise}
rb4 inn 0 {240*(1-imbalance)} noisy={bridge_noise}
cadcp outp 0 5p
cadcn outn 0 5p

vsig inp bp dc 0
xdut vdd 0 clk en inp inn brg outp outn ready afe_core

.option klu
.tran 20n 3m 0 5u
.control
save outp outn ready rail xdut.xanalog.vc xdut.bgood
run

* Print the analysis time and time points for the record of the pass's time
rusage time tranpoints
wrdata brownout.dat v(outp) v(outn) v(rail) v(ready)
wrdata servo.dat v(xdut.xanalog.vc) v(xdut.bgood)
.endc
.end
