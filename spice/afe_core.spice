* afe_core top level

.include afe_analog.spice
.include afe_en_rx.spice
.include afe_clock_rx.spice

* Sequencer as extracted from its routed layout, written by make extracted
.include ../build/extracted/afe_sequencer.spice

.subckt afe_core vdd vss clk en inp inn brg outp outn ready
xenable vdd vss en en_rx afe_en_rx
xanalog vdd vss en_rx preset fast mid settle inp inn brg outp outn bgood afe_analog
xclock vdd vss clk ready clk_rx afe_clock_rx

* The sequencer is cleared while en or bgood is low, so a power-up with en tied high still runs a whole sequence
xseq vdd vss clk_rx en_rx bgood preset fast mid settle ready afe_sequencer

* Mode, enable and bias-good wiring across the analog blocks, an estimate
cwen en_rx vss 150f
cwbgood bgood vss 30f
cwpre preset vss 100f
cwfast fast vss 60f
cwmid mid vss 60f
cwsettle settle vss 100f
.ends afe_core
