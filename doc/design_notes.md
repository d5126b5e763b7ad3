# Design notes

Each entry is a failure that was met while the design was built, with its cause and the fix that the design now carries. Figures are from the schematic unless an entry says otherwise. Block testbenches are in `bench/blocks/` and run with `tools/runblock.py`.

## References and bias

**References proportional to absolute temperature.** A beta-multiplier current turned into a voltage by the same resistor type is PTAT, so vref_brg would have left its 0.45 to 0.55 V window at both ends of the temperature range. `afe_bias` now forms one node, vbg, from the emitter-base voltage of a vertical PNP plus the drop of a beta-multiplier copy on res_high_po, divided by the res_high_po strings that also load it. The PTAT drop cancels the fall of the emitter-base voltage, so vbg is 1.03 V from -40 to 85 °C. The four references are taps of two strings on vbg. On `bench/blocks/afe_bias_refs.spice` vref_brg is 0.487 to 0.492 V at tt from -40 to 85 °C, 0.465 V at ss_cold and 0.516 V at ff_hot.

**gm/ID lookup read the leakage branch.** Below the peak of gm/ID the drain current is set by junction leakage, so the curve folds back, and an interpolation over the whole sweep mixed both branches (a pfet_01v8_lvt appeared to need 0.03 V of VSG at ff_hot). `tools/gmid.py` now keeps only the branch above the peak.

**Reference current to afe_gain at one crossing.** At fs with low passives, 1.98 V and 85 °C, the main core's copy to afe_gain is 15.66 uA against the 15.5 uA block limit of `signoff/crossings/corners.toml` (15.12 uA there at 1.62 V, 10.85 uA at tt, 7.49 uA at ss_cold, 14.99 uA at ff_hot). The core has no cascode, so its current rises 3.6% from 1.62 to 1.98 V, and it follows the pfet_01v8_lvt threshold. Three attempts were made on `bench/blocks/afe_bias_refs.spice` (schematic), and none was kept.

| Attempt | Change | fs, low, 1.98 V, 85 °C | same at 1.62 V | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 1 | Every PMOS on pg twice as long and twice as wide | 16.42 uA | 16.04 uA | 11.11 uA | 7.57 uA | 15.62 uA |
| 2 | Bodies of xp2a to xp2d on their sources | 21.13 uA | not run | 14.36 uA | 9.74 uA | not run |
| 3 | xn3, xn4 and every copy of nd twice as long and twice as wide | 15.54 uA | 15.04 uA | 10.79 uA | 7.47 uA | 14.87 uA |

Attempt 1 cut the rise with supply from 3.6 to 2.3%, but the longer devices moved the threshold term and raised the ratio of fs to tt. Attempt 2 showed that body effect is about 30% of the pair's source-gate difference, and widened the spread. Attempt 3 came within 0.04 uA. The fix that remains is a cascode on the core's K side. Its gate cannot come from vcp2, which is held at vdd until the core runs, so it needs a start-up path of its own. The miss stays in `signoff/pending`, and the chain rows hold at that crossing.

## Input stage and bridge driver

**LNA gain over the crossed corners.** The LNA's gain is R_L'/(R_S/2 + 1/gm). At tt, R_S/2 is about 25 ohm and the input pair's 1/gm is 160 ohm, so the resistors set only about 14% of the denominator and the pair's transconductance sets 86%. A 10% change of gm moves the LNA gain by about 0.7 dB. The load R_L' is 1.83 kohm: R_L (2.7 kohm) in parallel with the gain stage's input resistors and about 8 kohm of device output resistance, which nearly halves from -40 to 85 °C. When the LNA took its reference from the main beta multiplier, the chain gain spread from 33.14 to 35.71 dB over the 24 crossings of `make crossings` (schematic), and missed the row at 1.98 V and -40 °C with fs and ff devices. That current rises 5 to 8% from 1.62 to 1.98 V, moves ±8% with the pfet_01v8_lvt threshold, and rises only 1.27 times from -40 to 85 °C. The LNA now takes its reference from a cascoded NMOS beta multiplier in weak inversion inside `afe_bias`, at 40 uA. Its current follows UT/R_B, holds within about 1% over the supply range, does not depend on the PMOS threshold, and is unchanged at tt. The chain gain then spans 33.11 to 34.90 dB over the crossings and 34.02 to 34.75 dB at the locked corners (schematic). The low end is set by the LNA itself at 85 °C and 1.62 V with low resistors, where its gain no longer rises with current. The wake run of `make crossings` gave 0.32 to 3.97 mV at the 24 crossings (worst at fs, low passives, 1.98 V, -40 °C). With the loop at 5 uA its noise, which reaches the output through the pair's imbalance, raised the chain noise to 6.55 nV/rtHz, so it runs at 40 uA. A 0.15 um power-down PMOS leaked 0.3 uA into the new loop at 85 °C and 1.98 V, so its PMOS clamps are 1 um long.

**Start-up figure read from a ringing probe.** With the new LNA reference, the start-up bench's probe current rang by 5 to 10% from step to step under the trapezoidal rule while every node voltage had settled, which read as 9.8 us at ss_cold. The bench uses Gear integration and reads 0.51 us.


**LNA CMFB offset of 30 mV.** The mirror of the CMFB output stage had unequal finger widths and drain voltages, so the narrow-width threshold shift set its ratio. Identical 2 um fingers at a 5:2 ratio bring the common-mode error to 5 to 8 mV.

**LNA output resistance of 1.1 kohm at ff_hot.** With the pair's bulk on its tail and the sinks at the edge of saturation, the gain fell to 14.7 dB. The pair's bulk moved to vdd, and the sinks now run at 0.19 V of overdrive with 70 mV of source degeneration in res_high_po, which keeps them saturated and lowers their noise.

**LNA bandwidth of 15 to 21 MHz.** Sinks of 700 um at L 8 add about 3 fF per um of width at the output. Returning to 560 um gives 34 MHz at ss_cold with the gain stage as load.

**Input pair transconductance.** pfet_01v8_lvt reaches gm/ID of only 14 to 16 at 375 uA with about 2000 um² of gate, so 1/gm is about 190 ohm and not the planned 110 ohm. R_S/2 is 25 ohm and R_L is 2.7 kohm, and the gain tracks over corners through 1/gm following R_B.

**Bridge driver supply rejection of -2 dB at 1 MHz.** The first version, a two-stage Miller amplifier with the pass gate referred to ground, let the supply reach the gate-source voltage of the pass device. A current-mirror OTA whose dominant-pole capacitor ties the pass gate to vdd gives -36 dB or better from 1 kHz to 1 MHz.

## Gain stage and buffers

**afe_gain output common mode 35 mV low at ss_cold.** The CMFB-driven load had 0.23 V across it against 0.79 V on its diode. A cascode copy gives the diode the same drain voltage.

**afe_gain output common mode then 15 to 23 mV high.** The two CMFB pairs saw different drain voltages on their sense and reference sides. A matching diode and cascodes on both sides bring the error to 5 mV or less at every corner.

**afe_gain noise of 31 nV/rtHz at its own input.** The 18 kohm input resistors alone give about 24 nV/rtHz differential. Referred to the chip input through the LNA's gain of 10 this is 3.1 nV/rtHz, against 1.6 in the plan's budget. The chip still meets its 6 nV/rtHz row (see the noise row of the results).

**Buffer loop gain of only 30 dB.** The class-AB control device made the first-stage output a low-impedance node. Cascoding the output devices and removing the Miller capacitor gives 49 dB at 100 kHz.

**Buffer phase margin of 40 to 53 degrees.** With a 40 uA tail the crossover sat near the pole of the PMOS output gate. A 20 uA tail gives 64 degrees or more.

**Buffer offset of 10 to 33 mV.** Replica devices had unequal finger widths and drain voltages. Equal fingers and replica cascodes leave +2.4 mV at tt and +9.5 mV at ss_cold. The offset is common to both buffers, so it moves the output common mode and not the differential output.

## DC servo

**Slow tail that did not run until 400 us after enable.** The first slow tail was a PMOS diode ps fed with about 1 nA by an NMOS divider, and ps carried a 0.45 pF bypass capacitor to vdd. Power-down held ps at vdd, and after enable only the 1 nA slow reference discharged it, so ps was still at 1.785 V at 19.5 us against its 1.04 V operating point. The servo ran open loop for 0.4 ms after ready, and any charge that reached vc stayed there. The bypass capacitors on ps and pa are gone, and ps is now the one small mirror (2/2) that carries both the mid and the slow tail. A keeper of 0.15 uA sinks from ps during fast and mid, so at the step into slow mode ps moves only about 0.17 V and settles from above. On `bench/blocks/afe_servo_step.spice` the tail current 5 us after the step is 1.34 to 1.37 times its settled value at tt, ss_cold and ff_hot, and never falls below 0.89 of it, with the CPU's pulses on the rail.

**Bypass capacitor on pa poured charge onto vc.** Going from mid to slow, pa's current falls about 130 times and its gate by about 0.17 V, and the 0.46 pF capacitor on pa, which the sinking path lacks, sent about 90 fC onto the servo capacitor. Without it, pa holds only the gates of two 2/2 devices, and the step bench reads 8.2 to 11.3 fC onto Cs at the step into slow mode (budget 30 fC), read 50 us after the step, ten times the settling time of the slowest inner node. The step into mid mode puts 4.6 to 6.4 fC onto Cs, which the mid loop then removes.

**Long series stack as the slow tail.** A first repair took the slow tail straight off the 10 uA gate ib through nine 1/20 units in series (1.12 to 1.21 nA at every corner). The enable step of ib kicked the stack's inner nodes to -2.4 V through their 180 fF gates, and at 1 nA they needed about 100 us to recover, so the tail fell to 8% of its value after the step. The stack was dropped for the switched mirror above.

**Divider held off by its own inner nodes.** The rise of nb at enable lifts the inner nodes of the 22-unit NMOS divider by about 0.2 V through their gates, and the stack's own 1 nA would take about 50 us to empty them. Until then the top unit is cut off and ps overshoots, so the tail fell to 0.26 of its value 15 us after the step at ss_cold. A 0.42/1 switch holds the divider's top node at vss during preset. The stack then conducts as a chain of closed switches and empties every inner node within about 2 us, and its top unit precharges ps with about 20 nA.

**Reference filters released before the references settled.** vref_srv and vref_brg see about 44 kohm of string, and through preset they charge the servo capacitor and both filter capacitors. At the end of preset they were 13 to 14 mV low, and the 15 us filters still held 39% of that at the step into slow mode, about 11 mV at the output at tt. The sequencer now has a fifth output, settle, high from en until ready, and both filter bypasses use it. The preset switch on vc stays on preset.

**Preset glitch at the step into slow mode.** With the repairs above, the first whole-circuit wake runs still missed the row by 65 to 90 mV, from both servo starts. At the clock edge that ends mid, vc fell 31 mV and vref_srv rose 90 mV within 10 ns. The sequencer decoded preset from fast_q, mid_q and slow_q, and when mid_q fell before slow_q rose, preset was high for a few ns, which shorted the 10 pF servo capacitor to the reference. Preset now follows one sticky flop, awake_q, so every output of the sequencer is a single flop or en combined with one flop. The same runs then gave 0.37 to 0.65 mV.

**Slow tail of 1.58 nA instead of 1.1 nA.** Series stacks of unit devices do not divide exactly, because the upper units see body effect. The divider has 22 units for 0.93 nA at ss_cold, 1.09 nA at tt and 1.30 nA at ff_hot, which puts the chain's high-pass corner at 291 to 695 Hz.

**Injection transconductance of 0.137 mS.** R_S/2 at l = 20 um was too large; l = 15.5 um gives 0.159 mS and Ac of -1.59.

**Injection tail moving from 90 to 112 uA over corners.** Channel-length modulation at L = 1 um; L = 2 um and W = 300 um hold 95 to 105 uA.

**Fast and mid transconductance below the plan.** The OTA's pair is in moderate inversion at 0.8 uA, so Gm_s is 7.8 uS in fast mode (12 uS planned) and 1.7 to 1.9 uS in mid mode (2 uS planned). The fast corner is 166 to 224 kHz instead of 300 kHz, which still settles in the 6 us fast phase. During preset the OTA runs on the divider alone, because a 0.85 uA tail would pull vc about 25 mV from vref_srv through the reference's source resistance.

## Whole circuit

**No operating point for the whole chain.** With the servo in slow mode, its output node vc is fed by nanoampere currents, and Newton's method failed from the zero start in every corner. ngspice then fell back on a pseudo-transient that stopped before the 0.4 ms servo settled, which left vc at a rail and the output 0.5 V apart. The small-signal benches now give `.nodeset v(xdut.vc)=0.5`, near the servo's balance, and Newton converges at tt and ff_hot.

**Sequencer counted wrongly inside the chip.** At tt the first whole-circuit wake run reached ready at 24.5 us instead of 19.5 us, and mismatch samples anywhere from 10.5 to 34.5 us. Two mismatch samples then never acquired the offset (466 and 282 mV), because the sequencer had skipped the fast and mid phases. Alone, the sequencer counted correctly. In the chip, with 5 ns clock edges, the counter skipped and repeated states at both clock edges. Three findings came out of it.

- A plain clock buffer on a 5 ns edge kicked its own input back across the threshold. The clock now enters through `afe_clock_rx`, a Schmitt trigger with 0.42 V of hysteresis at tt (1.10 V rising, 0.68 V falling), which also stops the sequencer's clock once ready is high.
- ngspice's default charge tolerance (1e-14 C) is larger than the whole charge of a standard cell's fF nodes, so its time step ran to 0.6 ns across 50 ps edges. `[spice] options` sets chgtol to 1e-16.
- With those two fixes the counter still raced at ss_cold with 5 ns clock edges, yet counted correctly in the same run with a 0.1 ns maximum step, so the remaining fault is the simulator's, not the circuit's. The testbench clock now has the 1 ns edges of a GPIO driver, and the counter was then correct at ss_cold and ff_hot, with and without the CPU pulses. The 0.1 ns run of 4.6 us took 14 minutes, which rules it out for CI.
- The wake bench at tt with the servo capacitor discharged still reached ready at 23.5 us. Its maximum step of 1 us lets the simulator stride across the quiet half-period and land badly on the next edge; the same 30 us run with a 50 ns maximum step reached ready at 19.5 us. A maximum step of 50 ns over 3 ms is too slow, so `bench/mcu.inc` holds a marker source with 50 ns pulses for as long as the clock runs, whose breakpoints bound the step in the same way (ready at 19.5 us) and leave the quiet tail free.

**LNA CMFB phase margin of 44 degrees at ss_cold.** In the whole chain the LNA's CMFB loop had a second pole near 300 kHz, below its 2 MHz crossover, and the phase sat at -135 degrees up to 3 MHz. More capacitance on the sink gates only lowered the crossover onto the same plateau (41 degrees with 5.4 pF). A 450 fF Miller capacitor from the sense node cms to the sink gates cmg splits the two poles, for 55 to 56 degrees at every corner (tools/loops.py on the schematic).

**Output drift of 30 mV in slow mode at ss_cold.** The first whole-circuit wake runs met the row at tt (15.6 mV) but missed it at ss_cold (33.4 mV) and ff_hot (20.7 mV). The output rose for as long as the CPU's current pulses ran and fell back with the slow time constant once they stopped at 60 us. MIM capacitors from each PMOS gate of the OTA (ib, ps, pa) to vdd removed that drift, but they are the capacitors on nanoampere nodes that the slow tail and the step charge suffered from, and only the one on ib, a 10 uA node, is left. Without them the repaired OTA shows no drift during the pulses: in weak inversion the gates of ps and pa couple to vdd mostly through their own gate-to-well capacitance, so they follow the rail, and a change of the tail current is common to both sides. The cause of the first drift was not isolated further, because the circuit that showed it is gone.

**Loop probe on a port.** A probe that breaks a net that is also a port of the block cannot read the driver side by name inside the instance. `tools/loops.py` now takes the driver side as the load side less the probe voltage.

**Dead start-up read as settled.** The settle figure took the final value as its reference, so a bias that never started (about 2 pA before and after enable) sat inside its band and read 0 us, and the startup bench probed only the LNA's reference. `tools/measure.py settle` now needs every signal to lie outside its band at enable, enter it later and end above a floor (1 uA), and the startup bench probes all seven reference currents and prints the slowest. At tt they settle in 0.17 to 0.32 us (ib_lna the slowest), and the same deck with en held low fails and names all seven.

**Noise figure read from a noise plot.** ngspice's `meas` does not read the noise plot, so `bench/noise.spice` runs `.noise` at the single frequency of 100 kHz and prints that point.

## Power-up and enable

**Lock-up with en tied high.** The sequencer's flops were cleared only by en low. With en tied to a rail that ramps over 10 us (a GPIO that comes up high, or a brown-out while the pin stays high), no flop was ever cleared, and the flops came up with ready, preset, fast and mid all high at once. The clock receiver stops the sequencer's clock while ready is high, so that state could never be left. The output sat at its preset value, +288 mV, to the end of a 3 ms run at tt with the LNA and servo OTA extracted, 244 mV from its final value, while ready told the microcontroller that it was valid. Two changes remove the lock-up. `afe_bias` has a bias-good output that clears the sequencer beside en, and the sequencer leaves any state that a clear did not reach.

**Bias-good.** bgood is high only while en is high, the main core carries at least about a third of its current, the rail is above the headroom lock, and a rail comparator sees vdd above its threshold. The comparator compares a tap of a 70-unit res_high_po divider (about 430 kohm, switched off with en) with vbg. Its hysteresis comes from shorting three units of the lower string once the rail is up. A stretch node of 133 fF is emptied while that condition fails and recharged while it holds, and a Schmitt trigger on it drives bgood through a taper of three inverters. Before the first rise after en the node charges through a 0.45 uA copy of the core current in about 0.3 us, which also waits out the start-up overshoot of vbg. Once bgood has been high, an arming latch leaves only a 30 nA copy, so every later fall of bgood lasts at least 1 us. With en low nothing in the new circuit draws current. The figures on `bench/blocks/afe_bias_bgood.spice` (5 ms ramp up and down with en tied to the rail, then dips to 10 mV below the falling threshold; schematic):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising threshold | 1.510 V | 1.447 V | 1.569 V |
| Falling threshold | 1.473 V | 1.408 V | 1.531 V |
| Highest bgood from 0.6 V to the threshold, up and down | 0.7 uV | 4.9 mV | 0.9 uV |
| Shortest low pulse after a 0.5 or 1 us dip (10 and 100 ns dips give none) | 3.5 us | 6.3 us | 2.2 us |
| Delay after en (`bench/bgood.spice`) | 0.42 us | 0.60 us | 0.30 us |

A scan of dip lengths from 100 ns to 1 us gave a shortest low pulse of 2.05 us (ff_hot, 410 ns dip). Ten mismatch samples at ss_cold gave delays of 0.580 to 0.661 us.

Six failures were met while bias-good was built.

- The first current sense compared a copy of the NMOS side with a long standard-Vt PMOS. At ff_hot below 0.85 V, leakage of the core's lvt devices holds the core near 1% of its current with vbg at 0 V, and the sense read the core as running, so bgood reached 0.65 V on a 0.8 V rail. The sense is now a quarter copy of xp1 into 800 kohm of res_high_po, which sits at 0 V whenever the core is off.
- At low rails the core runs short of headroom with vbg below the divider's tap, so the comparator read the rail as up (ff_hot, 0.64 V). A headroom lock, a standard-Vt PMOS against a 0.26 uA copy of xn3, holds bgood low until 1.06 to 1.19 V.
- With a first rise that bypassed the stretch, the start-up undershoot of vbg let bgood pulse when en rose on a rail at 1.40 V (ff_hot). The first rise now charges the stretch node for about 0.3 us.
- The new logic first added 230 nA of sleep current, and the enable receiver 127 to 307 nA, because a 0.15 um pfet_01v8 leaks about 52 nA per um at ff_hot against about 5 pA per um at 0.25 um. The new PMOS devices are 0.25 or 0.5 um long.
- With a 50 nA recharge copy the shortest stretch was 1.09 us at ff_hot, too close to 1 us. A 30 nA copy gives 2.05 us.
- The first split of the divider put the falling threshold at 1.400 V at ss_cold. The 23/44/3 split gives 1.408 V.

Two more came up when the block went into the chip. With en tied to the rail, the arming latch powered up in either state, and armed it held the first rise to the 30 nA copy, 2 to 7 us after the threshold. The latch is now also cleared while the headroom lock holds bgood low. The single 2/0.5 output inverter gave bgood a 1.9 ns edge at ss_cold, beyond the 1.5 ns input transition that the slow library allows the sequencer's cells. A taper of three inverters gives 0.47 to 0.71 ns.

**Threshold spread beyond the locked corners.** The comparator's threshold follows vbg, which moves by -3.5% at ss_cold and +3.3% at ff_hot with a 1.5 V rail, and by about ±6% at the skewed crossings at 85 °C. The rising threshold spans 1.40 V (sf, high passives, 85 °C) to 1.616 V (fs, low passives, 85 °C), and the falling one 1.365 to 1.577 V (schematic, `bench/blocks/afe_bias_bgood.spice` at the crossings). Under mismatch vbg has a sigma of about 1.6% at tt (ten samples, 0.968 to 1.024 V), and three samples at ff_hot put the rising threshold at 1.564 to 1.646 V. The cause is the main core, which runs in moderate inversion with small devices: doubling the width and length of every core MOSFET halved the spread of vbg in a trial that was not kept. At 1.62 V and 85 °C a fs part can therefore sit at its threshold, so this stays open in `signoff/pending` until the comparator has a better-matched reference.

A short false release remains possible where the core starts late: on a 10 us ramp at ff_hot, bgood rose at 1.356 V for under 0.1 us and then stayed low for more than 2 us. Every flop is cleared together again after it, so it can start at most the synchroniser's first flop.

**Enable receiver.** en now enters through `afe_en_rx`, a Schmitt trigger like the clock's followed by a taper of three inverters, which feeds the sequencer and every block's enable. With the enable net's gates and the 150 fF wiring estimate of `afe_core`, `bench/blocks/afe_en_rx.spice` gives thresholds of 1.09 and 0.59 V at tt (0.49 V of hysteresis, 0.44 V at ff_hot and 0.65 V at ss_cold), a 10 to 90% edge of at most 0.26 ns, one output edge for a 1 us pin edge, and under 0.3 nA of static current with en low or high at every corner. The flow now times en and bgood with 0.75 ns, which covers both receivers' edges, and its slack stays positive (setup 5.111 ns, hold 0.174 ns, no violation).

**Power-up and brown-out benches.** `bench/ramp.spice` ramps the rail from 0 V to the corner's supply in 10 us or 1 ms with en tied to it through 100 ohm, and the clock comes from a GPIO stage on the same rail, so its high level follows the rail. `bench/brownout.spice` wakes the front end with en at 1 us and then drops the rail from the corner's supply to 1.0 V in 1 us, holds it for 5 us and raises it in 1 us. Both keep the rail's 1 ohm and 2 nH and leave out the CPU's current pulses, because the microcontroller sits in its own reset through a ramp or a dip. `tools/powerup.py` takes the time at which the rail last rises through 1.62 V, the output error from 25 us after it to the end of the run (the final value is the mean of the last 0.1 ms, as in the wake bench), and the time that ready is above half the rail while the rail lies between 0.6 V and a ceiling. It fails unless ready is high at the end and rose after the rail came back through that ceiling, so a sequencer that a dip did not clear cannot pass. For a ramp the ceiling is 1.45 V. For the dip it is 1.37 V, the lowest rail at which the chain works (the buffer's stack at ss_cold), and ready may stay high there for up to 1 us, one period of the microcontroller's clock, because on a rail that falls by 0.6 V/us bias-good needs about 0.1 us to clear the sequencer (0.12 us at tt, 0.11 us at ss_cold).

The brown-out at ff_hot first failed: the sequence after the dip restarted at its phase changes, so ready never came back. The cause was the simulator's ("Flops that flipped in the transient" below), and the run now meets both rows.

**Sequencer that recovers from any state.** The sequencer is cleared while en or bgood is low, every flop together, and the clear ends only through the two-flop synchroniser. The count rises by one on each edge to its end value, 17, and holds there. Each phase flop is reloaded from the count on every edge, so none is sticky, and a state that the sequence never passes through (phase flops that disagree with the count, a count past the end, or the synchroniser at 10) loads zero and runs a full sequence, at most 19 edges to the end state. ready is one product of the clear and all eleven flops, so it is high only in the end state and never with preset, fast or mid. The phase timing is unchanged. `tb/afe_sequencer_states_tb.sv` deposits all 2,048 states of the flops with en and bgood high and the clock running, and every one reaches the end state, through a full sequence unless it started on it. The sequencer grew from 35 to 51 cells (417 to 563 MOSFETs).

**Flops that flipped in the transient.** The new sequencer restarts at preset whenever a state off the sequence appears, and in some runs it restarted where nothing in the circuit had changed. At ff_hot the 10 us ramp restarted at the step into slow mode (253 mV of error 25 us after the rail was up), and the sequence after the brown-out restarted at its phase changes, so ready never came back. The `.ci/run` pass of 069c9fb then failed the locked wake_mismatch row: sample 10 at tt from the opposite rail read 365 mV. The first reading, a runt clock from the receiver's hold input, did not hold up. Two receiver repairs were tried on the failing runs and the wake runs, cut at 24 to 80 us, and each only moved the failures:

| Receiver | Wake, ff_hot, opposite rail | Wake, tt and ss_cold | 10 us ramp, ff_hot | Brown-out, ff_hot |
|---|---|---|---|---|
| As drawn, NOR on ready | ready at 19.52 us | 19.53 and 20.55 us | restart, ready at 47 us | first wake-up right, restarts after the dip |
| Two inverters on hold | restart, ready at 38.5 us | 19.53 and 20.55 us | ready at 29.05 us | restarts after the dip |
| Hold latched while the clock is low, as in a clock-gating cell | ready at 19.52 us | 19.53 and 20.55 us | ready at 29.04 us | restarts in the first wake-up |

Runs of the failing decks cut at 40 to 80 us, with the flops' inner nodes saved (schematic, LNA and servo OTA extracted), showed the cause. In wake sample 10, ready rose at 19.52 us and the receiver held the sequencer's clock at 0 V. The step marker ended at 24.5 us, and at 29.5 us, within 0.6 ns of a clock edge at the pin, awake_q fell while the sequencer's clock stayed below 2 mV. In the brown-out at ff_hot, count_0's slave latch fell within 0.13 ns of the clock source's breakpoint at 56.5 us, before the pin had moved, and one inner node of that flop was computed at -4.1 V. Neither can happen in the circuit. The flip at 56.5 us came back with every solver setting that was tried:

- KLU and Sparse 1.3;
- trapezoidal and Gear integration;
- a 1 Tohm shunt on every node, and gmin raised to 1e-11;
- junction areas on every transistor of the kit's cells, and a charge tolerance of 1e-15 or the default.

Only a bounded step removed it. A 2 ns maximum step took 1,164 s of CPU time for 58 us, and 50 ns step markers took 860 s for 60 us, against about 700 s with the 100 ns markers. So the flips are the simulator's, on the kit cells' nearly floating inner nodes, which carry no junction or wiring capacitance. The receiver variants moved them only because they moved the time steps.

The benches now bound the step for as long as the sequencer's clock runs. The wake, read and power benches carry their 100 ns markers from en to the end of the clock, where they used to stop at 24.5 us. With the longer marker, wake sample 10 held its state to the end of a 62 us run. In the ramp and brown-out benches, where the sequence starts from bias-good, the markers are 50 ns while the sequence counts and 100 ns from there to the end of the clock. 100 ns markers there had failed at ff_hot while the sequencer counted. `tools/seq2spice.py` also puts an estimated wire load on every net of the sequencer, 1 fF for each cell pin on it, which the specification asks of schematics. The wire loads alone did not stop the flips. The receiver stays as drawn.

With these benches (`signoff sim`, schematic, LNA and servo OTA extracted), the 10 us ramp at ff_hot reaches ready at 29.05 us, 20.9 us after the rail passes 1.62 V, and is 0.76 mV off from 25 us after it. The brown-out at ff_hot reaches ready at 65.52 us, 18.9 us after the rail's return, with 0.76 mV of error and ready low within the dip's window. Ten mismatch samples of the wake at tt from the opposite rail, with the power-up benches' markers (50 ns to two cycles past ready, then 100 ns), gave 0.19 to 1.11 mV and ready at 19.525 us in each, sample 10 0.19 mV where it had read 365 mV. Those wake runs took 930 to 1,060 s each with eight runs sharing the machine, 29,500 to 33,400 time points against about 17,000 before, so the wake, read and power benches keep the cheaper 100 ns markers.

The 1 ms ramp at ff_hot missed for another reason. With the buffered receiver it asserted ready at 814 us, while the rail was still at 1.61 V on its way to 1.98 V. The output was 20.4 mV from its final value 25 us after the rail passed 1.62 V, because the servo in slow mode cannot follow the offset that the rising rail moves (CI run of 7f18f06, stopped before the end). A 1 ms run takes about an hour of CPU time, so the 100 us and 1 ms ramps moved to `make powerup`, which writes `doc/records/powerup_ramps.csv`, and the sign-off keeps the 10 us ramp at every corner. `make powerup` was not run on this build, so the 1 ms figure at ff_hot is still the 20.4 mV above. It stays in `signoff/pending`.

Three failures were met on the way. With the count gated by the synchroniser at 11, synthesis built ready from the next-state logic, a path that can pulse at the step into slow mode, where a pulse inside a clock high phase would make a second rising edge in the clock receiver. With the clear among ready's terms, synthesis builds it as a tree that reads each flop once, and the sequencer bench checks that on the netlist of every build (`ready_faults`). With the count gated by the synchroniser's last flop alone, 18 states with the synchroniser at 10 showed fast for one cycle before they restarted, so the count needs the synchroniser at 11. In the testbenches, the power-up case first checked outputs while its inputs were still unknown, and now starts the clock after the supply ramp.

**Bias-good with a rail reference of its own.** Bias-good, its comparator and its rail reference are the leaf cell `afe_bgood`. It takes one more 10 uA sink of `afe_bias` (ib_bg) into a PMOS diode of its own, the size of the core's xp1, so every copy that the old circuit took from the core keeps its ratio: the core-running sense, the headroom lock, the comparator's bias and the stretch node's two charge currents. The comparator no longer compares a divider with vbg. A PMOS switched by en feeds the rail through 26 res_high_po units (1.7 kohm each) to a node vt. From vt a bleed of 104 units runs to ground, with 20 more units below it that are shorted while the rail reads low, and two branches of 62 units each, one into a vertical PNP and the other through 11 units into eight PNPs, each drawn on its own. The branch currents are equal exactly when the drop on the 11 units equals the PNPs' difference, ΔVBE = UT ln 8, so a comparator between the 1x emitter and the top of the 11 units sees the sign of the rail against a threshold of (1 + Rt/Rb)·VEB + ((1 + Rt/Rb)·Ra + 2·Rt)·ΔVBE/R1. That is a bandgap sum whose terms are all ratios of resistor units, and the 62 units of Ra set its temperature coefficient to zero near 27 °C. The branches are fed from the rail, so they have only one operating point and need no start-up circuit of their own. The rail condition is still ANDed with a sense of the 1x emitter above an NMOS threshold, so the comparator is never judged while its inputs carry no current, and with the core sense and the headroom lock it holds bgood low. The comparator's pair is nfet_01v8_lvt, four 20/4 devices a side in a common centroid, its loads are four 8/8 pfet_01v8_lvt a side, and its tail takes 5 uA. It works open loop, so it adds no loop to the stability row. The stretch node, arming latch, first-rise charge and output taper are as before. A 20 us transient of the cell fed from afe_bias, with a probe on the cell's own supply (a scratch deck, not kept as a bench), gives 36.6 uA at tt with en high, the 10 uA of ib_bg included, and 9.8 nA at ff_hot and 1.98 V with en low.

The figures below are from the schematic. The thresholds come from `bench/bgood_ramp.spice`, which ramps the rail through its 1 ohm at 0.1 V/ms from 1.3 to 1.7 V and back with en tied to it, with afe_bgood fed from afe_bias (`signoff sim signoff/afe.toml bgood_ramp -j 2 --samples 20`). The delay comes from `bench/bgood.spice`, which wakes the part from power-down at 1.62 V through the rail's 1 ohm with the chain's 4 mA switched on with en (`signoff sim signoff/afe.toml bgood -j 2 --samples 10`).

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Rising threshold | 1.525 V | 1.525 V | 1.521 V |
| Falling threshold | 1.486 V | 1.483 V | 1.484 V |
| Rising threshold, 20 mismatch samples | not run | 1.507 to 1.543 V | 1.506 to 1.537 V |
| Falling threshold, 20 mismatch samples | not run | 1.465 to 1.501 V | 1.469 to 1.499 V |
| Sigma of both thresholds under mismatch | not run | 0.62% | 0.55% |
| Delay after en | 0.652 us | 0.888 us | 0.492 us |
| Delay after en, 10 mismatch samples | 0.629 to 0.675 us | 0.841 to 0.926 us | not run |
| Startup row, bias currents within 5% (`signoff sim signoff/afe.toml startup -j 2`) | 0.325 us | 0.522 us | 0.227 us |

At the 24 crossings (schematic, `doc/crossings.csv`, which names the pass of each row) the rising threshold spans 1.519 to 1.525 V and the falling one 1.480 to 1.485 V, against 1.60 and 1.40 V. `make crossings CROSSINGS_ARGS="--skip-wake --jobs 2"` ran every bench but the wake bench at dd4010d. Its bgood_ramp and startup rows were then replaced after the comparator's loads changed, by `tools/crossings.py --skip-wake --jobs 1 --only bgood_ramp` at bbf7bc0 and `--only startup` (two jobs) at d09de98. The wake runs were skipped, so the table's wake rows are those of an earlier, unrecorded pass. Because the cell takes only one more copy of the core current, afe_bias's own figures there did not move: ib_gain_ua is unchanged at every crossing, the references within 0.003%, and the startup row stays at 0.52 us at most (sf, high passives, 1.62 V, -40 °C). The power bench at tt (`signoff sim signoff/afe.toml power --corner tt -j 1`, LNA and servo OTA extracted) gives 0.0061 uA asleep and 2.028 mA awake, against 0.006 uA and 2.00 mA before.

The block testbench `bench/blocks/afe_bgood.spice` (`python3 tools/runblock.py bench/blocks/afe_bgood.spice --corner tt`, and at ss_cold; schematic) gives thresholds of 1.527 and 1.486 V at tt and 1.526 and 1.483 V at ss_cold on its 5 ms ramps, and bgood stays below 37 mV from 0.6 V to the thresholds both ways. Its dips of 10 ns to 1 us to 10 mV below the falling threshold now give no low pulse at all at either corner, where the old comparator gave pulses of at least 2.2 us for the 0.5 and 1 us dips. At 10 mV of rail the new comparator sees about 0.8 mV and does not decide within 1 us, and dips to 50 mV below the threshold gave no pulse at tt either. The bench now dips to 150 mV below the falling threshold (about 1.33 V), above the headroom lock, and gives one low pulse of 4.11 us at tt and two at ss_cold, the shortest 6.57 us, each at least the 1 us that the stretch guarantees (`python3 tools/runblock.py bench/blocks/afe_bgood.spice --corner tt`, and at ss_cold). A dip that the comparator does not see clears nothing, and one that it sees clears the whole sequencer for at least 1 us, so a partial clear cannot happen either way. The brown-out at ff_hot, whose rail falls by 0.6 V/us, gives ready high for 0.41 us below 1.37 V with the new cell (see "Charge tolerance and markers with afe_bgood").

Seven failures were met while the cell was built.

- On a ramp of 1.8 V/ms the thresholds read 54 mV apart where the divider gives 40 mV. The comparator lagged the rail by about 10 mV each way, because its second stage, a full copy of one side's loads, put 1 pF on cx against a differential current of a few nA. The second stage is now a quarter of a side, and the ramp bench moves at 0.1 V/ms near the thresholds, where the lag is about 1 mV.
- With 1 uA in each branch and a 1.25 uA tail the delay after en was 1.21 us at ss_cold. The pair's gates on the 340 kohm branches took 0.37 us to settle, and the comparator another 0.4 us. The branches now carry about 3 uA on 1.7 kohm units and the tail 5 uA, which gave 0.835 us, and 0.888 us with the final loads. The delay's margin at ss_cold under mismatch is 74 ns.
- The threefold branch current raised VEB by UT ln 3, which moved the threshold up by 40 mV and turned its temperature coefficient positive (22 mV from -40 to 85 °C at tt on the resistor and PNP network alone). Ra went from 70 to 62 units and the bleed from 110 and 15 to 104 and 20 units.
- With loads of four 4/4 devices a side the thresholds had a sigma of 0.94% at ss_cold. Sixteen fixed-seed samples of the devices alone at ss_cold gave 2.1 mV of VSG difference between the two sides' loads against 0.4 mV of VGS difference between the two sides of the pair, and twelve samples of the resistor and PNP network alone gave 0.11%. Degenerating each side's loads with 54 kohm brought the sigma to 0.57%, but see the next item.
- With the degenerated loads bgood rose for 1.3 us at 1.25 V on the 13 V/ms part of the ramp at sf with both passive extremes at -40 °C (`make crossings`, pass dd4010d). The headroom lock, a standard-Vt PMOS that is fast at sf, had opened at 1.21 V, while the degeneration's 0.13 V left the pair's drains 0.06 V above its tail, so the comparator's output was undefined. The loads are now four 8/8 devices a side without degeneration, which leaves the pair 0.25 V there at the same mismatch share. The sigma is then 0.62% at ss_cold and 0.55% at ff_hot.
- On the ramp bench the arming latch flipped at the comparator's edge with bgood low, so the first rise waited about 3 us for the 30 nA copy. The flip comes and goes with the time step: a 200 us ramp through the threshold at tt flips with steps of 0.5 us and not with steps of 20 ns, so it is the simulator's, like the sequencer's flops in "Flops that flipped in the transient". At 0.1 V/ms it moves the rising threshold by at most 0.3 mV, so the bench keeps its 0.5 us steps.
- The ramp bench first counted the fall of the rail below 0.6 V as a fall of bgood, so a bgood that never fell passed. It now counts edges only while the rail is above 0.6 V, and its tests hold a bgood that never falls, never rises, or pulses early to a failure.

**Servo capacitor referred to the reference.** The cause of the 1 ms miss was found with `bench/blocks/afe_analog_rail.spice`, which sweeps the rail of afe_analog in its slow state from 1.62 to 1.98 V (schematic, `python3 tools/runblock.py bench/blocks/afe_analog_rail.spice --corner ff_hot`, and the same at tt and ss_cold). afe_bias's references rise with the rail, vref_srv by 15.3 mV and the bridge top by 19.0 mV at ff_hot (about 4% each), and the servo's balance point on vc rises by 25.6 mV. The servo capacitor held vc against vss, so the slow servo, with its time constant of about 0.26 ms at ff_hot, saw all of that as a new offset. With vc held, the output moves by 33.6 mV over the sweep at ff_hot, 38.4 mV at tt and 40.7 mV at ss_cold. Most of it comes from the injection pair, whose input vf follows vref_srv while vc stays put. In variants of that deck, which were not kept, holding vref_srv as well cut the drift to 4.9 mV, and holding vcm1 and vcm2 besides changed it by under 0.1 mV, so the LNA's common mode plays no part. The servo capacitor now sits between vc and vf in `afe_servo_inj`, so it holds vc - vf and vc rides on the reference. The balance of vc - vref_srv moves by only 10.3 mV, and with it held the output moves by 12.3, 12.6 and 12.2 mV at ff_hot, tt and ss_cold. What is left is mostly the bridge signal, which grows with the bridge top.

A transient probe showed the same (LNA and servo OTA extracted, ff_hot). It is a copy of the ramp bench, not kept in the repository, whose rail rises to 1.62 V in 10 us, stays there through the wake-up (ready at 27.73 us) and rises to 1.98 V over 200 us from 40 us. It was composed with the netlists of a `signoff sim` run folder and run alone in ngspice. The output, as its distance from the final value:

| Time | Rail | Servo capacitor to vss | Servo capacitor to vf |
|---|---|---|---|
| 40 us | 1.62 V | 1.82 mV | 2.00 mV |
| 120 us | 1.76 V | 10.66 mV | 4.33 mV |
| 240 us, end of the rise | 1.98 V | 19.10 mV | 5.53 mV |
| 400 us | 1.98 V | 10.37 mV | 3.04 mV |
| Error from 35 us (`tools/powerup.py`) | | 19.20 mV | 5.59 mV |

With the new capacitor the 1 ms ramp at ff_hot (`signoff sim signoff/afe.toml ramp --corner ff_hot --samples 0 --at t_ramp=1e-3`, LNA and servo OTA extracted) asserts ready at 814.06 us with the rail at 1.61 V, as before, and its output is 5.99 mV from its final value from 25 us after the rail passes 1.62 V (at 818.18 us), the worst point being at the end of the ramp. ready is never high below 1.45 V. That meets the 20 mV limit with 14.0 mV of margin. The run took 3,383 s of CPU time and 132,461 time points. In the same way, the 100 us ramp at ff_hot gives 1.06 mV against 5.39 mV before (ready at 98.32 us, 16.5 us after the rail passes 1.62 V, 750 s of CPU time, `--at t_ramp=1e-4`).

The change also moves other rows (`signoff sim signoff/afe.toml ac noise psrr --samples 0 -j 1`, `signoff sim signoff/afe.toml psrr --corner tt -j 1` and `signoff sim signoff/afe.toml loops --samples 0 -j 1`, LNA and servo OTA extracted). The rail no longer reaches the output through vref_srv, so the worst PSRR rises from 53.6 to 62.9 dB (ss_cold) and the worst of the 20 mismatch samples from 55.4 to 64.7 dB. The high-pass corner is 655 Hz at ff_hot against 657 Hz, the noise 5.35 against 5.41 nV/√Hz, and the gain is unchanged (34.04 to 34.76 dB). The earlier figures are from the `.ci/run` pass of 4f386b5. The servo loop has less margin in fast mode, because vf, the capacitor's other plate, is held only by the filter capacitor and the reference's source resistance there:

| Servo loop | Capacitor to vss | Capacitor to vf |
|---|---|---|
| Slow mode | 88.5 to 88.8°, 318 to 670 Hz | 90.9 to 91.5°, 332 to 714 Hz |
| Fast mode | 85.1 to 86.5°, 158 to 320 kHz | 67.5 to 73.5°, 250 to 491 kHz |
| Mid mode | 87.7 to 88.6°, 27 to 65 kHz | 91.2 to 92.5°, 31 to 84 kHz |

The stability row stays at 54.45° (the LNA's CMFB at tt).

Wake runs with the new capacitor (`signoff sim signoff/afe.toml wake --corner CORNER --samples 0 --at servo_start=S --at imbalance=I`, LNA and servo OTA extracted, each alone on a core). The last two ran before the clock was lengthened to 24 cycles, so at ss_cold their clock stopped three cycles after ready:

| Corner, servo start, imbalance | ready | Error | Time points | CPU time |
|---|---|---|---|---|
| tt, opposite rail, +1.08% | 19.525 us | 0.546 mV | 19,047 | 501 s |
| tt, discharged, +1.08% | 19.525 us | 0.547 mV | 19,090 | 440 s |
| ss_cold, opposite rail, +1.08% | 20.551 us | 0.436 mV | 18,344 | 412 s |
| ss_cold, discharged, +1.08% | 20.551 us, then a restart | 59.3 mV | 18,782 | 452 s |
| ff_hot, opposite rail, +1.08% | 19.518 us | 0.517 mV | 17,751 | 505 s |
| ss_cold, opposite rail, -1.08% | 20.551 us | 1.632 mV | 18,078 | 423 s |
| ff_hot, discharged, -1.08% | 19.518 us | 0.805 mV | 17,770 | 468 s |

In the `.ci/run` pass of 4f386b5, with the capacitor to vss, the wake row read 0.37 to 0.81 mV and wake_negative 0.85 and 0.97 mV at ss_cold and 0.82 mV at ff_hot. The error at ss_cold with the negative imbalance grows from 1.05 to 1.63 mV while the CPU's pulses run (26 to 60 us) and then decays with the slow time constant. The brown-out at tt (`signoff sim signoff/afe.toml brownout --corner tt --samples 0`) gives 0.483 mV against 0.65 mV, with ready high for 0.016 us below 1.37 V, 36,413 time points and 728 s of CPU time. The 10 us ramp (`signoff sim signoff/afe.toml ramp --corner tt --samples 0`, and the same at ff_hot) gives 0.484 and 0.478 mV against 0.65 and 0.76 mV, with ready never early, in 537 and 541 s of CPU time.

One wake run flipped with the new capacitor. At ss_cold from the discharged start (`signoff sim signoff/afe.toml wake --corner ss_cold --samples 0 --at servo_start=0 --at imbalance=0.0108`), ready rose at 20.551 us and fell 4 ns later. The clock receiver had held the sequencer's clock low at 20.553 us, 2 ns later slow_q and count_0 fell with no rising clock edge, ready fell, the receiver passed the pin's high clock on as a second edge, and the sequence restarted at preset. The run read 59.3 mV and fails the wake row. The same deck cut at 30 us with the flops saved (run by hand from the run folder, not kept) gave the same flip, while the same cut run with the servo capacitor to vss, and with the capacitor to vf and a 5 ns step bound from 20.45 to 20.75 us, kept ready high with no flop changing. The logic and the sequencer's netlist are the same in all of them, so this is another of the simulator's flips described under "Flops that flipped in the transient", which the change in the analog circuit moved onto this run through the time steps. It stays open until the sequencer is simulated as extracted. The wake bench's markers were not changed here.

**Clear from en alone, a recorded case.** `tests/faults/sequencer_clear_en_only.patch` makes the sequencer's clear come from en alone, as before bias-good existed (case H1 of the design review). It was applied to a copy of the tree at 2fd28fe, built there with `make build`, and run on the ramp and brown-out benches (`signoff sim signoff/afe.toml ramp --corner tt --samples 0`, the same with `--at t_ramp=1e-4`, and `signoff sim signoff/afe.toml brownout --corner tt --samples 0`, LNA and servo OTA extracted, servo capacitor still to vss). The runs without the patch are from the same copy, or from the figures of the `.ci/run` pass of 4f386b5 and the `signoff sim` of the 100 us ramp on that build:

| Bench at tt | Clear from en and bgood | Clear from en alone |
|---|---|---|
| 10 us ramp, ready | 27.36 us | 21.34 us |
| 10 us ramp, error | 0.650 mV | 0.457 mV |
| 10 us ramp, ready high below 1.45 V | 0 us | 0 us |
| 10 us ramp, time points and CPU time | 28,032, 609 s | 27,798, 576 s |
| 100 us ramp, ready | once the rail is above 1.45 V | 53.49 us with the rail at 0.96 V, and never again after the rail passes 1.45 V |
| 100 us ramp, ready high below 1.45 V | 0 us | 27.1 us |
| 100 us ramp, error, final value | 1.29 mV | 615 mV, final value 257 mV |
| Brown-out, ready high below 1.37 V | 0.02 us | 5.92 us, and no new sequence after the dip |
| Brown-out, error | 0.65 mV | 7.12 mV |

The 10 us ramp does not catch the case at tt. The clock starts with the rail at 0.6 V, and with the patch the sequence runs from its first edge at 3.33 us, so preset and fast run while the rail still rises. The rail is at 1.8 V from 10 us, before mid starts at 11.3 us, so mid acquires the offset on a full rail and the output ends right. The 100 us ramp catches it, because there the whole sequence runs below 1 V (case B1 of the design review), and so does the brown-out, because en stays high through the dip and nothing clears the sequencer. `tools/powerup.py` fails both runs, since ready does not rise after the rail comes back through its ceiling, so their other figures above were read with the script's own functions. The patch is not a `[[fault]]` of the sign-off: a fault reruns its row at every corner, and each ramp or brown-out run takes 10 to 13 minutes of CPU time. It stays in `tests/faults/` as a recorded case, and its runs above are its record.

## Sequencer verification and flow

**Unknown outputs of the RTL after power-up.** The RTL clears its flops on the falling edge of en, as asynchronous resets are written. An Icarus run that holds en low from time zero with the clock stopped has no such edge, so the RTL's outputs stayed unknown for good, even after en rose. The netlist's flop models clear on the level, as the silicon does. Both testbenches therefore start with en unknown for a 100 to 200 ns supply ramp and then drive it low, which is how a microcontroller's pin comes up. The reset test then reads no unknown output on the RTL or the netlist, with the clock stopped low, stopped high or running.

**`$isunknown` in Icarus 13.** It returned 1 for a concatenation or a sum even when every bit was known. The testbenches compare each bit with `=== 0` and `=== 1` instead.

**Bound on en in the flow.** en has no fixed phase to the clock, so its recovery and removal checks are replaced by a bound from the clock edge to every flop's reset pin and to preset and settle. A 20 ns bound could not be met once the 12 ns GPIO delay and the 10 ns output budget were counted (-3.7 ns), and it is 30 ns. A 1.5 ns edge on en sat at the slow library's 1.5 ns transition limit and left a slew violation at the input buffer. The flow then timed en with a 1.0 ns edge while the benches drove it with 2 ns, until en got a receiver of its own (see "Enable receiver" above).

**KLU and `.noise`.** ngspice's `.noise` stops with an error under `option klu`, so KLU is set in the transient decks only.

## Behavioural model

`model/bench.py` takes the model's parameters from four small simulations at the corner it runs at: the passives alone, the chain with the servo loop opened at vc and vc held where the servo would hold it (by a voltage source behind a 1 F filter and a unity buffer in the bench, outside the IP, so that each stage's transfer and noise can be read alone), the servo OTA alone in each mode, and the whole chain's .ac of `bench/ac.spice`. The pair's gm and the LNA's output resistance come from the same operating point as the chain. The transistor gain that the model is compared with comes from the whole chain with its servo closed, as in `bench/ac.spice`, with no such element. The model's gain at 100 kHz agrees with the transistors to 0.002 to 0.011 dB partly by construction. The agreement checks the split of the chain into its stages, the gain stage's finite loop gain, the buffers and the servo's high-pass, and not a prediction from device sizes.

**Noise of the references.** Each source is fitted as a white level with a 1/f corner, but the references' noise passes through RC filters, which that form cannot follow. The model reads 0.4 to 0.5 nV/rtHz high at 100 kHz (5.75 against 5.33 nV/rtHz from .noise at tt), and the fitted total strays by up to 1.6 dB near 3 kHz. The bench prints the largest stray as `model_noise_fit_error_db`. The SNR of 41.4 to 41.8 dB is therefore slightly pessimistic.

**Servo range.** The offset curve clips vc at the ±0.3 V of the plan, typed in and not simulated, and takes only the systematic offset, with no mismatch samples.

## Layout

Both drawn blocks come from short gdstk scripts in `layout/`, checked by `signoff run signoff/afe_lna.toml` and `signoff/afe_servo_ota.toml` (Magic's and KLayout's DRC, Magic extraction and netgen LVS, capacitance only).

**R_S/2 units too short for Magic's rules.** Magic's sky130A rules check res_high_po's minimum size of 0.35 um along the body as well, after taking 0.08 um off at each contact, so the 5.73/0.5 units failed P+ poly.1a, as does the kit generator's own unit at its shortest length. The units are 0.52 um long, which adds about 1% to R_S/2.

**Track bundles and channel shorts in the LNA.** A group's lower tracks ran into the group below it and shorted vdd to en and inn, and met2 tracks from both columns overlapped in the shared channel and shorted s1, s2 and cms to vss. Each group's baseline is now set from its own lower bundle, and tracks from the right-hand column cross the channel in met4.

**Latch-up rules.** Diffusion in the 60 um wide rows sat up to 25 um from a tap. Tap columns now sit between islands of at most 17 um.

**MIM top plate open.** The top-plate pad had no met2 under its via2 cuts, which left cms open. The met2 is drawn under the pad.

**Device count of the extracted LNA.** The first cut, with 50 and 70 um fingers, extracted to 164 MOSFETs. Gates contacted at both ends allow 100 um fingers in the pair and tail and 140 um in the fixed sinks, for 99 MOSFETs, 12 of them shorted dummies. The pair's gate resistance is about 20 ohm a side by hand estimate (about 0.8 nV/rtHz differential), which the capacitance-only extraction leaves out of the noise row.

**Step charge of the extracted servo OTA.** The first drawing put 19.3 fC onto Cs at the step into slow mode at tt, against 9.8 fC on the schematic, because pa's 34 fF of wiring ran through the shared channel. The NMOS mirrors now sit beside the PMOS mirrors, pa joins on a short met3 jumper, and every track ends at its last via, for 17 fF on pa and 13.9 fC (11.6 fC at ss_cold, 15.8 fC at ff_hot), inside the 30 fC budget. d1 and d2 coupled unequally to tail, which moves at every mode change (10.5 against 7.3 fF), until vdd was routed between them. These figures come from `bench/blocks/afe_servo_step.spice` on the extracted netlist.

## Drawn sequencer

The sequencer is the block that the OpenROAD flow routes (`make sequencer`, which runs `flow/run.py` once on two cores). The die is 50 by 50 um with a 39.1 by 38.1 um core, and holds 74 logic cells (11 dfrtp_1 flops, 7 clkdlybuf4s15_1 of the hold repair, a clock tree of three clkbuf_8, port buffers and a conb_1 tie cell), 16 tap cells and 133 fill cells. `flow/run.py --export` writes the netlist again from the final database, because the flow's own `6_final.v` leaves out every physical-only cell. `tools/seq2spice.py` turns that netlist into kit cells in the port order of `afe_core`, with no wire-load estimate, and this is the schematic that LVS compares. `flow/label_gds.py` puts every port's label on its metal in the top cell and names the supplies vdd and vss.

Magic extracts 856 MOSFETs (384 nfet_01v8, 44 special_nfet_01v8 and 428 pfet_01v8_hvt, the same as the kit netlists of these cells), the tie cell's two poly resistors, and 2,872 capacitors that add up to 545 fF. Of that, 352 fF goes to the supplies, and each port net carries 1.3 to 4.9 fF (clk the most). Every MOSFET now has its junction areas. `signoff run signoff/afe_sequencer.toml` ends in SIGNOFF PASS (extracted, capacitance only, 7 minutes on one core, of which 407 s for the row's three runs):

| Check or row | Result |
|---|---|
| DRC, the kit's KLayout deck and Magic's full rules | no error (signoff runs no antenna rule; Magic's antennacheck on the GDS, as in the tool notes, and the flow's own check find no violation) |
| LVS, Magic and netgen | match, tap and fill cells included |
| Extraction | 544.6 fF of wiring |
| clock_to_preset, at most 10 ns | 1.696 ns at tt, 2.651 ns at ss_cold, 1.240 ns at ff_hot (7.35 ns of margin) |

The row's bench (`bench/sequencer_delay.spice`) drives clk through 100 ohm with 0.5 ns edges, raises en and bgood together, and loads each output as `afe_core` does, with the switch nets' wiring estimates and the gates of the analog blocks, and ready with the clock receiver's hold gates and the 1 pF pin. `tools/seq_delay.py` takes the delay from the fifth rising edge at clk, where preset ends, to preset's fall at half the supply. The limit is the 10 ns that the constraints give each output.

The chip benches simulate this extraction (the sequencer's `layout` key in `signoff/afe.toml`), and `spice/afe_core.spice` includes `build/extracted/afe_sequencer.spice`, which `make extracted` writes with `signoff extract`, for the decks of `make demo` and `make crossings` that run outside signoff.

**Step markers on the extracted sequencer.** The runs below used `signoff sim signoff/afe.toml` with the LNA, the servo OTA and the sequencer extracted and the other blocks as schematics, chgtol=1e-16 unless stated, and `--samples 0` except for the mismatch sample. The positive imbalance is used unless stated. `signoff sim` cannot run one mismatch sample alone (`--samples` takes 0 or at least 2, and sample k has seed k), so sample 10 was run from the deck that `signoff sim` composed for the nominal run, with `MC_MM_SWITCH=1` and `.option seed=10` in place of seed 1, in ngspice with signoff's own start-up file. Time points are ngspice's data rows. CPU times are those of the ngspice process, read with `ps` every 5 s (brown-out runs: from the deck's and the waveform's file times at 99% CPU), with three to eight simulations sharing the machine.

| Run | Markers | Ready | Error | Time points | CPU time |
|---|---|---|---|---|---|
| Wake, tt, discharged | none | 19.510 us | 0.725 mV | 15,560 | 660 s |
| Wake, tt, discharged, negative imbalance | none | 19.510 us | 1.053 mV | 15,542 | 680 s |
| Wake, tt, opposite rail | none | 20.510 us, one cycle late | 0.730 mV | 15,714 | 630 s |
| Wake, tt, opposite rail | 100 ns to the end of the clock | 19.510 us | 0.733 mV | 29,057 | 1,000 s |
| Wake, tt, opposite rail, mismatch sample 10 | none | 19.510 us | 0.199 mV | 14,200 | 603 s |
| Wake, ff_hot, discharged | none | 19.508 us | 0.817 mV | 14,028 | 610 s |
| Wake, ff_hot, opposite rail | none | 19.508 us | 0.817 mV | 14,055 | 580 s |
| 10 us ramp, ff_hot | none | 27.039 us, 18.9 us after bias-good | 0.766 mV | 8,810 | 390 s |
| Brown-out, ff_hot | none | 74.509 us, after a restart at 57.5 us | 1.785 mV | 14,667 | 730 s |
| Brown-out, ff_hot | first wake-up and after the dip, as before | 65.509 us | 0.765 mV | 38,764 | 1,220 s |
| Brown-out, ff_hot | after the dip only | 65.509 us | 0.765 mV | 25,100 | 940 s |
| Wake, tt, opposite rail, default chgtol | 100 ns to the end of the clock | 19.510 us | 0.731 mV | 20,537 | 575 s |
| Wake, tt, opposite rail, default chgtol | none | 19.510 us | 0.726 mV | 6,437 | 250 s |
| Wake, tt, opposite rail, mismatch sample 10, default chgtol | 100 ns to the end of the clock | 19.510 us | 0.198 mV | 20,558 | 557 s |
| Wake, ss_cold, opposite rail, default chgtol | 100 ns to the end of the clock | 20.518 us | 0.380 mV | 20,471 | 575 s |
| Brown-out, ff_hot, default chgtol | after the dip only | 65.508 us | 0.764 mV | 17,433 | 570 s |
| 10 us ramp, ff_hot, default chgtol | none | 29.037 us, 18.8 us after bias-good | 0.768 mV | 4,500 | 235 s |

Without markers, the wake at tt from the opposite rail ended preset one cycle late (at 6.5 us) and asserted ready at 20.51 us, one cycle late, where the same run from the discharged start, sample 10 and both ff_hot runs counted correctly. The brown-out at ff_hot counted correctly in its first wake-up, but after the dip the sequence restarted at the step into mid (57.5 us, 10.7 us after bias-good rose again), so ready came 9 us late. The servo's start cannot reach the logic, nothing in the circuit changed at 57.5 us in the brown-out, and the runs with markers count correctly. So the extracted netlist, with its junctions and 545 fF of wiring, still flips in ngspice without a bounded step, although less often than the bare kit cells. The 10 us ramp at ff_hot counted correctly without markers, and the ramp ran without them until the ramp at ss_cold failed without them ("Ramp without markers at ss_cold" below). The brown-out keeps its markers after the dip only. The wake, read and power benches keep the 100 ns marker of `bench/mcu.inc`. The read and power benches were not run without it.

**Charge tolerance.** With ngspice's default charge tolerance in place of chgtol=1e-16, every run in the table counted correctly. The wake at tt from the opposite rail and the brown-out at ff_hot gave the same ready times and errors within 2 uV as with chgtol=1e-16, in about 40% less CPU time, and the wake at tt from the opposite rail also counted correctly without its marker, in 250 s. At ss_cold ready came at 20.518 us, one cycle later than at tt, as in the receiver trials above (20.55 us), because bias-good rises 0.60 us after en there, after the first clock edge at 1.5 us. In the 10 us ramp at ff_hot, bias-good rose at 10.19 us with the default tolerance against 8.09 us with chgtol=1e-16, and the sequence took 18.8 to 18.9 us from it in both runs. So the start of bias-good on a ramp moves with the step control, which needs a look in afe_bias. Because of that shift, and because the other transient benches (start-up, bias-good, read and power) were not run with it, `signoff/afe.toml` kept chgtol=1e-16 until the runs of the next entry.

**Charge tolerance and markers with afe_bgood.** With afe_bgood and the servo capacitor to vf merged, both questions were run again (`signoff sim signoff/afe.toml BENCH --corner CORNER -j 1`, LNA, servo OTA and sequencer extracted, default charge tolerance, eight simulations sharing the machine). Without the wake marker, two of six wake runs miscounted, so the marker stays:

| Run, default chgtol | Markers | Ready | Error |
|---|---|---|---|
| Wake, tt, discharged | none | 21.510 us, one cycle late | fails |
| Wake, tt, opposite rail | none | 20.510 us | 0.543 mV |
| Wake, ss_cold, discharged | none | 20.518 us | 0.414 mV |
| Wake, ss_cold, opposite rail | none | 20.518 us | 0.417 mV |
| Wake, ff_hot, discharged | none | 19.508 us | 0.511 mV |
| Wake, ff_hot, opposite rail | none | 21.508 us, two cycles late | fails |
| 10 us ramp, ff_hot | none | 29.040 us | 0.480 mV |
| 10 us ramp, ff_hot, chgtol=1e-16 | none | 29.039 us | 0.479 mV |
| Brown-out, ff_hot | after the dip | 65.509 us, ready high 0.41 us below 1.37 V | 0.476 mV |
| Wake at tt, both starts and both imbalance signs, and 14 of the 20 mismatch samples (`signoff sim signoff/afe.toml wake --corner tt -j 6`, stopped after 18 of its 24 runs to free the machine for the CI pass) | 100 ns to the end of the clock | 20.510 us in all 18 | 0.546 mV nominal, 1.124 mV with the negative imbalance, 0.58 to 1.64 mV in the samples |

bias-good now rises about 0.65 us after en at tt, after the first clock edge at 1.5 us, so ready comes at 20.51 us there, one cycle later than with the old bias-good, and still inside the bench's 19 to 20.6 us window. The 10 us ramp gives the same ready time and error with either tolerance, so the shift of bias-good's rise that the old cell showed on the ramp is gone with afe_bgood. `signoff/afe.toml` therefore uses the default charge tolerance, and keeps the markers as above.

**Ramp without markers at ss_cold.** The 10 us ramp had lost its markers on the runs above, all at ff_hot. In the `.ci/run` pass of 61d43ee the ramp at ss_cold failed both power-up rows: bias-good rose at 16.04 us, 6.4 us after the rail passed its rising threshold, where the bias-good benches give under 0.9 us, the output was back at its preset value at 40 us, so the sequence had restarted, and ready had not risen when the clock stopped at 55 us. Nothing in the circuit changes there, and the bench's step was bounded only by its 5 us maximum, so this is the simulator's flip again. The 100 us ramp at ss_cold of `make powerup` at the same commit failed in the same way, while tt and ff_hot gave 2.10 and 1.79 mV. The ramp bench has its markers back, as before: 50 ns from the rail at 1.40 V to 40 us after it reaches 1.62 V, then 100 ns to the end of the clock. With them (`signoff sim signoff/afe.toml ramp --corner CORNER --samples 0 -j 1` at 623cb78, LNA, servo OTA and sequencer extracted, default charge tolerance) the ramp meets both rows at every corner: 0.48, 0.82 and 0.48 mV at tt, ss_cold and ff_hot, ready at 31.34, 34.72 and 29.04 us and never early, in 786, 801 and 828 s of analysis time and about 25,800 time points each, against 326 to 426 s without the markers.

**Slow ramps on this build.** `make powerup POWERUP_JOBS=6` on 623cb78, in a clone of its own, gave on the 100 us ramp 0.22 mV at tt, 0.30 mV at ss_cold and 1.83 mV at ff_hot, with ready at 14.3, 14.1 and 14.5 us after the rail passed 1.62 V and never high below 1.45 V (LNA, servo OTA and sequencer extracted). Its three 1 ms runs had used about 21 minutes of CPU time each when the work stopped, so they did not finish and `doc/records/powerup_ramps.csv` was not written. The same target on 61d43ee, whose ramp bench had no markers, gave 2.10 and 1.79 mV at tt and ff_hot and failed at ss_cold as the 10 us ramp did, and was stopped before its 1 ms runs ended.

`make demo` on this build (wake and read at tt, schematic with the sequencer extracted, markers as above) gave a tone gain of 34.753 dB and a wake error of 0.391 mV from the discharged start, in 1,426 s of CPU time for both runs. The flow itself took 108 to 123 s on two cores.

Six failures were met while the block was drawn.

- Magic's full rules flagged licon.8a twice inside each of the seven clkdlybuf4s15_1 cells. The flow's platform folder carries its own copy of the cell library's GDS, which differs from the kit's, and its clkdlybuf4s15_1 and clkdlybuf4s18_1 fail licon.8a in Magic on their own, where the kit's pass. The flow now merges the kit's GDS (`GDS_FILES` on the flow's make command line).
- The labels of the signal ports lay on their pin shapes, where the routed wire stopped up to 0.34 um short of the die's edge, so no metal was under them. `flow/label_gds.py` draws metal under each labelled pin shape.
- The flow's `6_final.v` holds no tap or fill cells, so LVS would have missed them. The netlist is now written from `6_final.odb`.
- The flow names its ports in alphabetical order, and `afe_core` connects the sequencer by position. `tools/seq2spice.py` takes the port order from the Makefile and fails on any other set of ports.
- The flow put a clkdlybuf4s15_1 on ready, which the sequencer bench's check of ready's tree reported as not unate. The flow's delay buffers are now listed among the unate cells.
- The first block bench, with a 0.1 ns maximum step over 6 us, had taken more than 10 minutes a corner when it was stopped. With a 1 ns maximum step over 4.7 us a corner takes about 2.5 minutes, and ngspice's own step control still places several points on each edge.

## Simulation time

One wake run at tt of the first build (3 ms, about 580 MOSFET instances: 200 in the analog blocks and 380 in the sequencer's cells) took 399 s of CPU time in `make demo`. The 50 ns step marker that kept the simulated sequencer counting correctly made each wake run take about 19 minutes with eight in parallel, and the whole `.ci/run` in a fresh clone took 67 minutes.

Most of the steps fall in the first 60 us, where the clock, the CPU's current pulses and the rail's LC ringing set the step. The first 30 us of one wake run at ss_cold from the opposite rail were timed alone on the schematic, each with its CPU time from ngspice's own process:

| Integration and step control | Time points | CPU time | Ready |
|---|---|---|---|
| Trapezoidal, 50 ns marker to 24.5 us | 16,718 | 469 s | 19.5 us |
| Trapezoidal, 100 ns marker to 24.5 us | 11,301 | 322 s | 19.5 us |
| Trapezoidal, no marker | 5,832 | 225 s | 19.5 us at ss_cold and ff_hot, but 20.5 us and never at tt |
| Trapezoidal, one marker pulse 30 ns ahead of each clock edge | 5,161 to 6,955 | 187 to 261 s | 19.5 us at ss_cold and ff_hot, but 2.4 us and 20.5 us at tt |
| Gear, no marker | 7,372 to 7,817 | 345 to 373 s | 19.5 us at tt from both starts, ss_cold and ff_hot (nominal runs) |

Without the marker the simulated sequencer skips or repeats states, however the step is bounded near the clock edges. Gear integration without the marker counted correctly in all four nominal runs above and gave the same wake errors as the trapezoidal rule with the marker to within 0.1 mV (tt from the opposite rail 0.45 mV with each, ss_cold discharged 0.99 mV against 1.09 mV, ff_hot from the opposite rail 0.37 mV with each), but in `signoff sim` of the mismatch run the first two samples at tt asserted ready at 22.5 us and at 5.5 us. The transient benches therefore keep the trapezoidal rule and a marker, and the wake bench saves only the outputs, ready, the supply and vc. A wake run stops with an error when ready is not asserted between 19 and 20.6 us, so a miscounting simulation can never pass as a wake figure.

The CI pass of the build with the drawn blocks extracted took 60 minutes. One whole wake run at tt from the discharged start, with both drawn blocks extracted (898 MOSFETs, 461 of them in the sequencer's cells), was then timed alone in five variants, five running side by side:

| Variant | Time points | CPU time | Ready | Wake error |
|---|---|---|---|---|
| Sparse 1.3, 50 ns marker from 0 to 24.5 us, whole run | 25,438 | 575 s | 19.509 us | 0.763 mV |
| Same, stopped at 25 us | 17,201 | 343 s | 19.509 us | |
| Same, stopped at 62 us | 24,848 | 569 s | 19.509 us | |
| KLU, 50 ns marker | 25,482 | 407 s | 19.509 us | 0.763 mV |
| Sparse 1.3, 100 ns marker | 19,974 | 495 s | 19.509 us | 0.763 mV |

Three fifths of the time go to the first 25 us, where the marker and the clock set the step, and two fifths to the CPU pulses from 25 to 62 us, after each of which the step grows back from 0.1 ns over about 100 points. The 3 ms tail takes about 1%. KLU solves the same matrices in 29% less time with the same time points and the same figure, and the 100 ns marker saves another 14% with the same ready time and figure. The transient benches (wake, read and power) now set `.option klu` in their own decks, because ngspice's `.noise` does not run with KLU, and the marker has 100 ns pulses from enable to t_marker, which also takes the 20 us of sleep out of the power bench's marker.

The `.ci/run` pass of commit 4714877 in a fresh clone with an empty HOME, alone on the machine, took 30 minutes on 8 cores (1,787 s for the tests and the sign-off), against 60 minutes before these two changes and the 30-minute aim. Its figures are those of the pass before to the last digit shown in the README. Every one of its 26 wake runs, the 20 mismatch samples included, asserted ready at 19.51 us. The runs of that pass took:

| Bench | Runs | Wall time of one run, eight in parallel | Before (50 ns marker, Sparse 1.3) |
|---|---|---|---|
| ac | 3 | 4 to 5 s | 5 to 7 s |
| noise | 1 | 4 s | 4 s |
| psrr | 23 | 5 to 7 s | 6 to 11 s |
| loops | 3 | 52 to 65 s | 72 to 104 s |
| startup | 3 | 2 s | 3 to 4 s |
| power | 1 | 298 s | 929 s |
| read | 3 | 341 to 367 s | 803 to 837 s |
| wake | 26 | 349 to 476 s (10,702 s in all) | 756 to 1,015 s (21,450 s in all) |

With the model, sequencer and flow benches added, the `.ci/run` pass of commit 7eaef08 in a fresh clone with an empty HOME took 34 minutes (1,998 s for the tests and the sign-off), and ended in SIGNOFF PASS on all three configurations. Its wake runs took 403 to 552 s each, its read runs 428 to 451 s and its power run 373 s, with the flow (107 s on two cores) and the model bench (44 to 57 s for each corner) beside them. The next pass, of commit 351c421, which changed only the model bench's netlist reader, the curves' save step and documents, took 38 minutes (2,257 s for the tests and the sign-off) with the same figures and the same verdicts, so the time of a pass varies by about 10% on this machine.

The two layout configurations took about 2 minutes together. A wake run still takes about 6 minutes of CPU time against the 4 minutes that the plan allowed, and the crossings of `make crossings` were run with the 50 ns marker and Sparse 1.3, before these changes.

**Power-up benches.** The ramp and brown-out benches cost far more than their length suggests, because every clock edge and every marker pulse rings the rail's 2 nH against the chip, and each ringing needs about 150 time points. A 100 us ramp at tt (schematic, with the sequencer and bias-good of this build but before the clock receiver's hold buffer) was timed in several variants, which gave output errors within 0.7 mV of each other:

| Variant of the 100 us ramp at tt | Time points | CPU time |
|---|---|---|
| Clock from 0 V, marker from the rail at 1.3 V to 40 us after the ramp | 43,937 | 871 s |
| Same, without the 2 nH of the rail (not kept, it is part of the board) | 31,356 | 664 s |
| Same with Gear integration (not kept) | | 1,040 s |
| Same with the sequencer's clock stopped while it is cleared (not kept) | 40,301 | 852 s |
| Clock only from 80% of the ramp (a probe of where the time goes) | 33,047 | 889 s |

A charge tolerance of 1e-15 instead of 1e-16 made the wake run at tt assert ready at 22.5 us, so the simulated sequencer still needs 1e-16. The 1 ms ramp at tt, with the clock from 0.6 V and the marker from 1.4 V to 40 us after the rail reaches 1.62 V, had used 55 minutes of CPU time when it was stopped before finishing (outside CI). In the `.ci/run` pass of 7f18f06 in a fresh clone, the three 1 ms runs started first and had used 56 to 57 minutes of CPU time each after an hour, when the pass was stopped, with only the ff_hot run finished. The build, 230 tests and the start of the sign-off took 5 minutes there. A whole pass with the 1 ms ramps therefore takes more than the 45 minutes that it may take, and the time of each bench in a whole pass is not yet recorded.

**CI time of this build.** The `.ci/run` pass of commit 4f386b5 in a fresh clone with an empty HOME took 89.6 minutes (5,313 s for the tests and the sign-off, of which 5,004 s for the front end's rows), against the 45 minutes that a pass may take. `make demo` shared the machine for its first 15 minutes. Each of the 30 wake runs took 911 to 1,022 s with eight runs in parallel, against 403 to 552 s in the pass of 7eaef08. Most of that comes from the 100 ns marker, which now runs to the end of the clock at 61.5 us instead of 24.5 us, so that the simulated flops hold their state. The 10 us ramps took 942 to 949 s, the brown-outs 1,240 to 1,304 s, the reads 853 to 873 s and the power run 677 s. No run, corner or sample was dropped to shorten the pass. Its cost is the step that the simulated kit cells need, and a cheaper bound that still keeps them right is not yet found. A triangular marker with the same period miscounted at tt, and no marker after ready let sample 10 flip.

**Clock of the wake bench.** The wake bench stops the pin's clock four cycles after ready, as a microcontroller that polls ready would, so that no pin edge reaches the chip while the error is judged from 26 us on. ready rises on the 19th clock edge (19.5 us), or on the 20th at ss_cold, where bias-good comes 0.6 us after en and misses the first edge, so the clock runs 24 cycles and stops at 25 us. The step marker follows the clock and ends at 25.5 us. The CPU's 2 mA pulses have a count of their own in `bench/mcu.inc` and still run to 61.5 us. The read bench keeps its clock to the end of its 100 us run, so a clock left running after ready stays covered at every corner, and the power bench keeps its 40 cycles. One wake run at tt from the opposite rail, one ngspice run a core (`signoff sim signoff/afe.toml wake --corner tt --samples 0 --at servo_start=1 --at imbalance=0.0108`, LNA and servo OTA extracted; the imbalance is given so that the wake_negative row does not add a second run at tt):

| Wake bench | Time points | CPU time | ready | Error |
|---|---|---|---|---|
| Clock and marker to 61.5 us, as before | 27,937 | 640 s | 19.525 us | 0.730 mV |
| Clock stopped after 23 cycles, marker to 24.5 us | 18,696 | about 439 s | 19.525 us | 0.730 mV |
| Clock stopped after 24 cycles, marker to 25.5 us, servo capacitor to vf | 19,047 | 501 s | 19.525 us | 0.546 mV |

The CPU time of the second run is its wall time, since ngspice's process time was not captured, and the first run's wall and CPU times agreed within 2 s. On the pins of the second run the clock has four rising edges after ready, the last at 23.50 us, and is low from 24.0 us, while ready stays high to the end. The output stays within 0.73 mV of its final value from 20 us on. The read run at tt with its clock to 100 us took 920 s of CPU time and 40,603 time points, and gave 34.759 dB (function_tt, `signoff sim signoff/afe.toml read --corner tt --samples 0`).

**CI time with the extracted sequencer.** The `.ci/run` pass of commit 61d43ee in a fresh clone with an empty HOME and nothing beside it took 3,700 s, 61.7 minutes, against the 45 minutes that a pass may take, so the time is not yet met and stays in `signoff/pending`. A `make powerup` run in another clone was held stopped through the pass, and only during its last three read runs was it resumed on three cores and `make demo` started on two, so the pass had the machine to itself until then. The pass took about 4 minutes for the Debian packages and `make build` (the flow, its export, the labelled GDS and the sequencer's extraction among them), 109 s for pytest's 288 tests, and 3,301 s for the front end's rows and 106 s for its faults. The three drawn blocks' configurations ran beside it (afe_lna about 4 minutes, afe_sequencer about 5, afe_servo_ota under 1) and all ended in SIGNOFF PASS. The transient benches of the front end, from the analysis time and time points that each deck prints (`python3 tools/bench_times.py build/signoff/afe ramp brownout dip wake read power` in the clone):

| Bench | Runs | Time points | Analysis time of one run | Analysis time in all |
|---|---|---|---|---|
| ramp (10 us, no markers in that pass) | 3 | 5,244 to 5,814 | 326 to 426 s | 1,114 s |
| brownout | 3 | 17,811 to 18,455 | 789 to 802 s | 2,393 s |
| dip | 2 | 16,926 to 17,418 | 707 to 742 s | 1,449 s |
| wake | 30 | 11,320 to 11,971 | 345 to 491 s | 12,652 s |
| read | 3 | 31,353 to 31,455 | 832 to 876 s | 2,582 s |
| power | 1 | 13,731 | 424 s | 424 s |

Those runs hold 20,614 s of analysis time, 43 minutes of the machine's eight cores, before the short benches (ac, noise, 23 psrr runs, loops, model, 46 bias-good runs, startup, sequencer and flow) and the faults. Against the pass of 4f386b5 (89.6 minutes, each wake run 911 to 1,022 s with its marker to 61.5 us and chgtol=1e-16 on the kit cells' bare netlist), a wake run now takes 345 to 491 s with about 11,600 time points. The read runs, whose clock and 100 ns marker now run to the end of their 100 us, started last, after the 30 wake runs, and ran for their last 8 minutes with five cores idle, because signoff starts runs in the order of the rows and the function rows come late in the locked file. Even with every core busy to the end, the transient runs alone would need about 48 minutes of the pass. The next cuts are where the time goes: the marker that the read bench carries for 100 us while ready holds the sequencer's clock, the brown-out's after-dip markers, which the dip bench also carries although no sequence runs there, and the wake runs' 5,000 or so marker points, each of which waits for a run that shows the marker is not needed.

The `.ci/run` pass of commit e61d719, whose netlists and benches are those of 623cb78 (the ramp's markers back), in a fresh clone with an empty HOME and nothing beside it, ended in SIGNOFF PASS on all four configurations and took 4,846 s, 80.8 minutes: 4,669 s for the tests and the sign-off, of which 4,385 s for the front end's rows and 143 s for its faults. No other job ran on the machine during it. Its transient runs (`python3 tools/bench_times.py build/signoff/afe ramp brownout dip wake read power` in the clone) hold 27,500 s of analysis time: ramp 3,214 s in 3 runs of 25,614 to 26,154 points, brown-out 2,739 s, dip 1,678 s, wake 15,654 s (454 to 595 s a run), read 3,607 s and power 608 s. The time points of every bench but the ramp are those of the pass of 61d43ee, while each run's analysis time is 13 to 43% longer; the cause of that was not looked into. The ramp's markers cost about 2,100 s of analysis time against the pass without them.

## Wake row, recorded attempts

Attempts 1 to 3 are whole `signoff run` passes on the schematic of the first build. Attempts 4 and 5 are single runs of `bench/wake.spice` on the schematic, composed with the corner's models as `tools/demo.py` does and run outside signoff, with the repaired servo of the DC servo section above. A run with the other sign of the bridge imbalance (imbalance = -0.01) is marked "other sign".

| Attempt | Change | tt, servo_start 0 / 1 | ss_cold, 0 / 1 | ff_hot, 0 / 1 | Mismatch, worst |
|---|---|---|---|---|---|
| 1 | First cut, 5 ns clock edges | 15.6 / 5.9 mV | 33.4 / 11.9 mV | 20.7 / 9.8 mV | 466 mV, sequencer skipped fast and mid |
| 2 | Servo OTA gates bypassed to vdd, clock receiver, 1 ns clock edges | 11.8 / 31.5 mV | 15.6 / 35.3 mV | 9.8 / 16.5 mV | 513 mV, sequencer skipped fast and mid; 38 mV with correct timing |
| 3 | 50 ns step marker while the clock runs | 9.7 / 31.6 mV | 15.6 / 35.3 mV | 9.8 / 16.5 mV | 17.1 mV discharged, 38.4 mV at the opposite rail; ready at 19.5 us in every run |
| 4 | Repaired servo (no bypass on nanoampere nodes, switched mirror, divider clear, settle output) | 64.9 / 64.8 mV | not run / 89.8 mV | not run | not run; the preset glitch of the sequencer (design notes) |
| 5 | Preset from one sticky flop | 0.44 / 0.45 mV; other sign 0.54 / 0.54 mV | 1.09 / 0.65 mV; other sign 0.68 mV from 1 | 0.43 / 0.37 mV; other sign 0.18 mV from 1 | see the sign-off pass |

In attempt 2 the bypass capacitors removed the drift during the CPU pulses with the servo capacitor discharged, but with the capacitor at the opposite rail the error grew to 30 to 38 mV. The review of that build traced it to the slow tail that did not run after the step (W1), the charge of the bypass on pa (W2) and the reference filters (W3), and attempt 4 showed the preset glitch that had been hidden behind them. In attempt 5 the output moves by about 1.7 mV at the step into slow mode and stays within 1.1 mV of its final value from 25 us on at every corner, from both servo starts and with both signs of the imbalance.
