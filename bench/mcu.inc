* Microcontroller clock, enable and CPU current

* Clock and enable drivers of a GPIO: 100 ohm, 1 ns and 2 ns edges; the clock stops after clock_cycles
vclk clk_src 0 pulse(0 {vdd} {t_clk} 1n 1n 499n 1u {clock_cycles})
rclk clk_src clk 100
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren en_src en 100

* Time-step marker for as long as the sequencer's clock runs: its 100 ns pulses bound the step so that
* the simulated flops hold their state. Without it the extracted sequencer asserted ready at 20.51 us, one
* cycle late, in the wake at tt from the opposite rail (doc/design_notes.md, "Drawn sequencer"), and
* the kit cells' netlist flipped a latch after ready in one mismatch sample when the marker ended early.
vstep step_marker 0 pulse(0 1 {t_en} 1n 1n 48n 100n {10*(t_clk+clock_cycles*1e-6-t_en)*1e6})
rstep step_marker 0 1meg

* CPU draws 2 mA on every edge of its own clock from the shared rail, for cpu_cycles whatever the pin's clock does
icpu vdd 0 pulse(0 2m {t_clk} 2n 2n 20n 0.5u {2*cpu_cycles})

* Pin load of ready
cready ready 0 1p
