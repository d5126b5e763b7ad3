* Microcontroller clock, enable and CPU current

* Clock and enable drivers of a GPIO: 100 ohm, 1 ns and 2 ns edges; the clock stops after clock_cycles
vclk clk_src 0 pulse(0 {vdd} {t_clk} 1n 1n 499n 1u {clock_cycles})
rclk clk_src clk 100
ven en_src 0 pwl(0 0 {t_en} 0 {t_en+2n} {vdd})
ren en_src en 100

* Time-step marker while the sequencer's clock runs: its 100 ns pulses bound the step as a maximum
* step of 100 ns would, so that the simulated flops cannot race. It starts at enable, since nothing
* switches before, and the clock receiver stops the sequencer's clock at ready (about 20 us after
* enable), so the marker ends at t_marker and leaves the tail free.
vstep step_marker 0 pulse(0 1 {t_en} 1n 1n 48n 100n {10*(t_marker-t_en)*1e6})
rstep step_marker 0 1meg

* CPU draws 2 mA on every clock edge from the shared rail
icpu vdd 0 pulse(0 2m {t_clk} 2n 2n 20n 0.5u {2*clock_cycles})

* Pin load of ready
cready ready 0 1p
