# Design notes

Each entry is a failure that was met while the design was built, with its cause and the fix that the design now carries. Figures are from the schematic unless an entry says otherwise. Block testbenches are in `bench/blocks/` and run with `tools/runblock.py`.

## References and bias

**References proportional to absolute temperature.** A beta-multiplier current turned into a voltage by the same resistor type is PTAT, so vref_brg would have left its 0.45 to 0.55 V window at both ends of the temperature range. `afe_bias` now forms one node, vbg, from the emitter-base voltage of a vertical PNP plus the drop of a beta-multiplier copy on res_high_po, divided by the res_high_po strings that also load it. The PTAT drop cancels the fall of the emitter-base voltage, so vbg is 1.03 V from -40 to 85 °C. The four references are taps of two strings on vbg. On `bench/blocks/afe_bias_refs.spice` vref_brg is 0.487 to 0.492 V at tt from -40 to 85 °C, 0.465 V at ss_cold and 0.516 V at ff_hot.

**gm/ID lookup read the leakage branch.** Below the peak of gm/ID the drain current is set by junction leakage, so the curve folds back, and an interpolation over the whole sweep mixed both branches (a pfet_01v8_lvt appeared to need 0.03 V of VSG at ff_hot). `tools/gmid.py` now keeps only the branch above the peak.

## Input stage and bridge driver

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

**Charge step into slow mode of about 58 fC.** Mirrors of W/L 10/4 in the servo OTA dropped about 0.17 V of gate voltage when the tail fell 150 times, and the extra PMOS mirror on the sourcing path dumped its gate charge onto vc. The output moved 8 mV between 25 and 100 us. Mirrors of 2/2 bring the step to 4 to 8 fC on the block testbench, against the 30 fC budget.

**Slow tail of 1.58 nA instead of 1.1 nA.** Series stacks of unit devices do not divide exactly, because the upper units see body effect. The divider was re-ratioed with parallel units, which divide exactly, for 1.13 nA at tt and a slow corner of 429 Hz on the block testbench.

**Injection transconductance of 0.137 mS.** R_S/2 at l = 20 um was too large; l = 15.5 um gives 0.159 mS and Ac of -1.59.

**Injection tail moving from 90 to 112 uA over corners.** Channel-length modulation at L = 1 um; L = 2 um and W = 300 um hold 95 to 105 uA.

**Fast and mid transconductance below the plan.** The OTA's pair is in moderate inversion at 0.8 uA, so Gm_s is 7.8 uS in fast mode (12 uS planned) and 1.7 to 1.9 uS in mid mode (2 uS planned). The fast corner is 166 to 224 kHz instead of 300 kHz, which still settles in the 6 us fast phase. During preset the OTA runs on its slow tail, because a 0.85 uA tail would pull vc about 25 mV from vref_srv through the reference's source resistance.

## Whole circuit

**No operating point for the whole chain.** With the servo in slow mode, its output node vc is fed by nanoampere currents, and Newton's method failed from the zero start in every corner. ngspice then fell back on a pseudo-transient that stopped before the 0.4 ms servo settled, which left vc at a rail and the output 0.5 V apart. The small-signal benches now give `.nodeset v(xdut.vc)=0.5`, near the servo's balance, and Newton converges at tt and ff_hot.

**Sequencer counted wrongly inside the chip.** At tt the first whole-circuit wake run reached ready at 24.5 us instead of 19.5 us, and mismatch samples anywhere from 10.5 to 34.5 us. Two mismatch samples then never acquired the offset (466 and 282 mV), because the sequencer had skipped the fast and mid phases. Alone, the sequencer counted correctly. In the chip, with 5 ns clock edges, the counter skipped and repeated states at both clock edges. Three findings came out of it.

- A plain clock buffer on a 5 ns edge kicked its own input back across the threshold. The clock now enters through `afe_clock_rx`, a Schmitt trigger with 0.42 V of hysteresis at tt (1.10 V rising, 0.68 V falling), which also stops the sequencer's clock once ready is high.
- ngspice's default charge tolerance (1e-14 C) is larger than the whole charge of a standard cell's fF nodes, so its time step ran to 0.6 ns across 50 ps edges. `[spice] options` sets chgtol to 1e-16.
- With those two fixes the counter still raced at ss_cold with 5 ns clock edges, yet counted correctly in the same run with a 0.1 ns maximum step, so the remaining fault is the simulator's, not the circuit's. The testbench clock now has the 1 ns edges of a GPIO driver, and the counter was then correct at ss_cold and ff_hot, with and without the CPU pulses. The 0.1 ns run of 4.6 us took 14 minutes, which rules it out for CI.
- The wake bench at tt with the servo capacitor discharged still reached ready at 23.5 us. Its maximum step of 1 us lets the simulator stride across the quiet half-period and land badly on the next edge; the same 30 us run with a 50 ns maximum step reached ready at 19.5 us. A maximum step of 50 ns over 3 ms is too slow, so `bench/mcu.inc` holds a marker source with 50 ns pulses for as long as the clock runs, whose breakpoints bound the step in the same way (ready at 19.5 us) and leave the quiet tail free.

**LNA CMFB phase margin of 44 degrees at ss_cold.** In the whole chain the LNA's CMFB loop had a second pole near 300 kHz, below its 2 MHz crossover, and the phase sat at -135 degrees up to 3 MHz. More capacitance on the sink gates only lowered the crossover onto the same plateau (41 degrees with 5.4 pF). A 450 fF Miller capacitor from the sense node cms to the sink gates cmg splits the two poles, for 55 to 56 degrees at every corner (tools/loops.py on the schematic).

**Output drift of 30 mV in slow mode at ss_cold.** The first whole-circuit wake runs met the row at tt (15.6 mV) but missed it at ss_cold (33.4 mV) and ff_hot (20.7 mV). The output rose for as long as the CPU's current pulses ran and fell back with the slow time constant once they stopped at 60 us. The servo OTA's PMOS mirror gates carry nanoamperes and cannot follow a 20 ns step of the rail, so each pulse moved their source-gate voltage and the mirrors rectified it into a net current on vc. MIM capacitors from each PMOS gate of the OTA (ib, ps, pa) to vdd make the gates follow the rail; the same ss_cold wake run then gave 0.9 mV.

**Loop probe on a port.** A probe that breaks a net that is also a port of the block cannot read the driver side by name inside the instance. `tools/loops.py` now takes the driver side as the load side less the probe voltage.

**Noise figure read from a noise plot.** ngspice's `meas` does not read the noise plot, so `bench/noise.spice` runs `.noise` at the single frequency of 100 kHz and prints that point.

## Simulation time

One wake run at tt (3 ms, about 580 MOSFET instances: 200 in the analog blocks, many of them with tens of fingers, and 380 in the sequencer's cells) took 399 s of CPU time in `make demo`, measured from ngspice's own process while eight runs of `signoff run` shared the machine. That is over the plan's 4 minutes. Most of the steps fall in the first 60 us, where the clock, the CPU's current pulses and the rail's LC ringing set the step. The read run (100 us) took 378 s. The whole `signoff run signoff/afe.toml` took 35 to 39 minutes on 8 cores (attempts 1 and 2 below), over the 30-minute aim, with the 26 wake runs as the largest part. The step marker of attempt 3 made each wake run take about 19 minutes with eight in parallel, so the whole `.ci/run` in a fresh clone took 67 minutes (4,025 s for the tests and the sign-off). Stopping the marker once ready is asserted (19.5 us), rather than with the clock at 60 us, is the first step to bring that back.

## Wake row, recorded attempts

The wake row is the main figure and is not met yet. Each attempt below is a whole `signoff run` on the schematic.

| Attempt | Change | tt, servo_start 0 / 1 | ss_cold, 0 / 1 | ff_hot, 0 / 1 | Mismatch, worst |
|---|---|---|---|---|---|
| 1 | First cut, 5 ns clock edges | 15.6 / 5.9 mV | 33.4 / 11.9 mV | 20.7 / 9.8 mV | 466 mV, sequencer skipped fast and mid |
| 2 | Servo OTA gates bypassed to vdd, clock receiver, 1 ns clock edges | 11.8 / 31.5 mV | 15.6 / 35.3 mV | 9.8 / 16.5 mV | 513 mV, sequencer skipped fast and mid; 38 mV with correct timing |
| 3 | 50 ns step marker while the clock runs | 9.7 / 31.6 mV | 15.6 / 35.3 mV | 9.8 / 16.5 mV | 17.1 mV discharged, 38.4 mV at the opposite rail; ready at 19.5 us in every run |

In attempt 2 the bypass capacitors removed the drift during the CPU pulses with the servo capacitor discharged, but with the capacitor at the opposite rail the error grew to 30 to 38 mV in every corner and sample whose sequencer timing was right. The plot `doc/plots/wake_tt_opposite_rail.png` shows the output falling from -5 mV at 20 us to about -35 mV at 300 us before it returns. A likely cause, not yet shown by simulation, is that the preset swing of vc from the rail couples into pa through the gate-drain capacitance of the output mirror, and that the capacitors on ps and pa, nodes that carry about 1 nA in slow mode, take hundreds of microseconds to slew after the step into slow mode, so that the slow tail and the output mirror are wrong for that time. The next attempt should keep the bypass on ib only and give ps and pa a lower impedance, for example a larger slow-mode current in the mirror diodes than in the tail.
