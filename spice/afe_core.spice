* afe_core top level

.include afe_analog.spice
.include afe_clock_rx.spice
.include ../build/seq/afe_sequencer.spice

.subckt afe_core vdd vss clk en inp inn brg outp outn ready
xanalog vdd vss en preset fast mid settle inp inn brg outp outn afe_analog
xclock vdd vss clk ready clk_rx afe_clock_rx
xseq vdd vss clk_rx en preset fast mid settle ready afe_sequencer

* Mode wiring across the analog blocks, an estimate
cwpre preset vss 100f
cwfast fast vss 60f
cwmid mid vss 60f
cwsettle settle vss 100f
.ends afe_core
