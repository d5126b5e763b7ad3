* Microcontroller pins on the shared rail while it ramps or dips

* Clock from a GPIO output stage on the rail, so its high level follows the rail; 1 ns edges into the stage,
* 100 ohm to the pin. It stops after clock_cycles.
vclk_in clk_in 0 pulse(1.98 0 {t_clk} 1n 1n 499n 1u {clock_cycles})
xclkp clk_src clk_in rail rail sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xclkn clk_src clk_in 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
rclk clk_src clk 100

* Pin load of ready
cready ready 0 1p
