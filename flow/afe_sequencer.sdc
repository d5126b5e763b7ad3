# afe_sequencer constraints

# Clock from the microcontroller, after afe_clock_rx
create_clock -name clk -period 1000 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_input_transition 0.5 [get_ports clk]

# Edge of en and bgood at the sequencer
# Both leave Schmitt triggers on the chip, en through afe_en_rx and bgood at the end of the stretch
# in afe_bias. Their slowest 10 to 90% edges on the schematic are 0.26 ns (en at ss_cold, into the enable
# net and its wiring estimate) and 0.71 ns (bgood at tt, into 50 fF), so 0.75 ns covers both.
set clear_edge 0.75

# Clears from en, a microcontroller GPIO, and from bgood
# Neither has a fixed phase to clk, so their recovery and removal checks are replaced by a 30 ns bound
# from the clock edge, with no hold check. A release near an edge is safe, because every flop but
# sync[0] leaves the clear with 0 at D, and sync[1] resolves sync[0]. The bound keeps the release at
# every flop, and the clear at preset, settle and ready, to a small part of a period. It includes the
# GPIO's 12 ns and, at those outputs, their 10 ns output budget. bgood gets the same delays as en.
set clears [get_ports {en bgood}]
set_input_delay -max 12 -clock clk $clears
set_input_delay -min 2 -clock clk $clears
set_input_transition $clear_edge $clears
set_max_delay 30 -ignore_clock_latency -from $clears
set_false_path -hold -from $clears

# Outputs into a microcontroller GPIO
# Only ready leaves the chip. The switch controls of the analog blocks get the same budget.
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
set_load 0.02 [all_outputs]
