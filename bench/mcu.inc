* Microcontroller clock, enable and CPU current

* Clock and enable drivers of a GPIO: 100 ohm, 1 ns and 2 ns edges; the clock stops after clock_cycles
* With 5 ns edges and default tolerances the simulated flops raced, although 0.1 ns steps showed them correct.
vclk clk_src 0 pulse(0 {vdd} {t_clk} 1n 1n 499n 1u {clock_cycles})
rclk clk_src clk 100
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren en_src en 100

* Time-step marker while the clock runs: its 50 ns pulses bound the step as a maximum step
* of 50 ns would, so that the simulated flops cannot race, and leave the quiet tail free.
vstep step_marker 0 pulse(0 1 0 1n 1n 23n 50n {20*clock_cycles})
rstep step_marker 0 1meg

* CPU draws 2 mA on every clock edge from the shared rail
icpu vdd 0 pulse(0 2m {t_clk} 2n 2n 20n 0.5u {2*clock_cycles})

* Pin load of ready
cready ready 0 1p
