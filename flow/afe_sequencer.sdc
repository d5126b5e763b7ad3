# afe_sequencer constraints

# Clock from the microcontroller, after afe_clock_rx
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.5 [get_ports clk]

# Enable from a microcontroller GPIO
# en has no fixed phase to clk, so its recovery and removal checks are replaced by a 30 ns bound from
# the clock edge, with no hold check. A release near an edge is safe, because every flop but sync[0]
# leaves reset with 0 at D, and sync[1] resolves sync[0]. The bound keeps the release at every flop,
# and preset and settle, to a small part of a period. It includes the GPIO's 12 ns and, at preset and
# settle, their 10 ns output budget.
set_input_delay -max 12 -clock clk [get_ports en]
set_input_delay -min 2 -clock clk [get_ports en]
set_input_transition 1.0 [get_ports en]
set_max_delay 30 -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# Outputs into a microcontroller GPIO
# Only ready leaves the chip. The switch controls of the analog blocks get the same budget.
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
