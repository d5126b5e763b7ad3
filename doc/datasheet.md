# athmr-afe datasheet

athmr-afe is a power-gated read front end for a 240 Ω magnetoresistive sensor bridge, built from SKY130 transistors to sit beside a microcontroller on its 1.8 V rail. It holds the bridge top at about 0.5 V, amplifies the bridge's differential signal by 34 dB, removes the bridge's DC imbalance with a slow servo loop, and drives an ADC with 5 pF per side. You enable it with one pin and clock it from the microcontroller's 1 MHz clock. About 18.5 to 19.5 us after enable it asserts ready, and from 25 us after enable its output is valid, whatever charge the servo capacitor held while it slept.

The servo's long time constant comes from scaling its OTA's tail current down to about 1 nA, not from a large capacitor. On enable, the servo capacitor is first held at its neutral point, then the loop runs at a high corner to acquire the bridge imbalance, and is stepped down twice to its final corner of a few hundred hertz.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, the rail shared with the microcontroller |
| vss | supply | ground |
| en | input | high powers every block and starts the wake-up sequence; low powers down and clears the sequencer. It enters through a Schmitt receiver (1.09 V rising, 0.59 V falling at tt), so any edge up to a slow ramp is accepted |
| clk | input | microcontroller clock, 1 MHz, needed from enable until ready; it may stop after ready |
| brg | output | bridge top, held at 0.49 V; about 2.1 mA into a 240 Ω bridge |
| inp, inn | input | the bridge's two mid-points |
| outp, outn | output | differential output, common mode 0.5 V, into 5 pF per side to ground that stays connected at all times (see Load under Operating conditions) |
| ready | output | high once the servo has reached its final corner; the output is valid 5 us later |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 °C |
| Bridge | 240 Ω arms, imbalance of ±5 mV at the mid-points; the servo cancels up to ±8.3 mV at every corner (model) |
| Load | 5 pF per output to ground, connected at all times. The buffer needs it to be stable and oscillates without it, so a switched-capacitor ADC, which switches its sampling capacitor away to convert, needs a fixed capacitor on each output |
| Clock | 1 MHz from a GPIO, edges of a few ns |

## Modes and wake-up

The sequencer counts rising clock edges once en and bias-good are both high. bias-good rises 0.5 to 0.9 us after en (schematic, `bgood_delay`), so the first edge may fall before it, and ready then rises one period later. In the benches, whose first clock edge comes 0.5 us after en, ready rises 18.5 us after en at ff_hot and 19.5 us after en at tt and ss_cold. Its first two edges synchronise the end of the clear. en low, or bias-good low, clears every flop at once, so that a short drop of en, a clock that stopped during the sequence, a power-up with en tied high or a dip of the rail always leads to a full sequence. After ready the sequencer holds its state and needs no clock.

## Power-up and supply dips

You can tie en high, or leave it high while the rail ramps or dips. Once the rail is up, bias-good is high only while en is high, the bias core runs and the rail is above its threshold, and every fall lasts at least 1 us, so a dip that reaches the threshold clears the whole sequencer and the sequence runs again as after an enable. The threshold is set by a rail detector of its own in `afe_bgood`, two PNP branches on a resistor divider of the rail whose currents are equal exactly at the threshold, so it is a bandgap sum of resistor ratios and barely moves with process and temperature. On a fast power-up, bias-good's comparator can read the rail as up for a moment as it starts, well below the threshold. This arms the stretch that makes every fall last at least 1 us, so bias-good rises several microseconds after the rail passes the threshold, not within the delay after en in the table below, and ready comes that much later. The same start can also pulse bias-good high briefly, well below the threshold; the sequencer is cleared again after the pulse. The output still meets the power-up row, within 20 mV of its final value from 25 us after a 10 us ramp reaches 1.62 V: 0.48 to 0.82 mV over tt, ss_cold and ff_hot (extracted, `.ci/run` of e61d719).

| bias-good | tt | ss_cold | ff_hot | 24 crossings | 20 mismatch samples at ss_cold and at ff_hot | Limit |
|---|---|---|---|---|---|---|
| Rising threshold | 1.525 V | 1.525 V | 1.521 V | 1.519 to 1.525 V | 1.506 to 1.543 V | at most 1.60 V |
| Falling threshold | 1.486 V | 1.483 V | 1.484 V | 1.480 to 1.485 V | 1.465 to 1.501 V | at least 1.40 V |
| Delay after en, woken at 1.62 V with the chain's 4 mA | 0.652 us | 0.888 us | 0.492 us | | 0.63 to 0.93 us (10 samples at tt and at ss_cold) | at most 1.0 us |

These figures are from the schematic (`signoff sim signoff/afe.toml bgood_ramp` and `bgood`, and `make crossings` for `doc/crossings.csv`). The rising threshold leaves at least 77 mV below 1.62 V, less the 4 mV that the chain draws through the rail's 1 ohm, and the falling threshold stays above the 1.37 V down to which the chain works at ss_cold.

While the rail lies between the falling threshold and 1.62 V, for example during a dip that does not clear the sequencer, ready stays high and the output stays valid. In the dip bench, the rail falls in 1 us from the corner's supply to 1.55 V, stays there for 5 us and comes back in 1 us while the front end is awake with the clock running. ready stayed high throughout, and the output stayed within 1.65 mV of its final value at ss_cold (1.62 to 1.55 V) and within 4.67 mV at ff_hot (1.98 to 1.55 V) (`dip_hold_error` and `dip_hold_ready`, extracted, `.ci/run` of 61d43ee). A dip below the falling threshold clears the sequencer instead. In the brown-out bench, a 5 us dip to 1.0 V, ready falls within 0.28 to 0.41 us of the rail passing 1.37 V, comes back about 19 to 20 us after the rail returns, and the output is again within 0.5 mV of its final value 25 us after the return.

| Phase | Rising clock edges after en | Time after en at 1 MHz | Servo |
|---|---|---|---|
| Preset | 0 to 5 | 0 to about 5 us | vc held at vref_srv, reference filters bypassed (settle) |
| Fast | 5 to 11 | about 5 to 11 us | tail about 0.8 uA, high-pass corner 160 to 320 kHz (model) |
| Mid | 11 to 19 | about 11 to 19 us | tail about 0.15 uA, high-pass corner 26 to 65 kHz (model) |
| Slow (ready) | from 19 | from about 19 us | tail about 1.1 nA, high-pass corner 314 to 657 Hz (extracted) |

The output is within 20 mV of its final value from 25 us after enable on. The step into slow mode moves it by about 2 mV, as the curve below shows.

## Results

Every row of the specification holds at three corners, tt (tt, 1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, low), unless its limit names one corner. The mismatch rows hold in every fixed-seed sample at tt. Rows marked extracted ran with `afe_lna`, `afe_servo_ota` and `afe_sequencer` extracted from their layouts (capacitance) and the other blocks as schematics with wire-load estimates. Every figure is from `signoff run signoff/afe.toml` in the `.ci/run` pass of commit 61d43ee in a fresh clone. That run ended in SIGNOFF FAIL, but not on any row below: the 10 us power-up ramp at ss_cold, then run without step markers, restarted its sequence in the simulator, and one fault's patch no longer applied. Both were repaired in the benches after it, as the README says, with the power-up figures. The `.ci/run` pass of e61d719, with the same netlists and the repaired benches, ended in SIGNOFF PASS with the same figures to the digits given.

| Row | Limit | Figure (range) | Worst corner | Margin | Source | Run |
|---|---|---|---|---|---|---|
| Gain at 100 kHz | 32.5 to 35.5 dB | 34.76 dB (34.04 to 34.76) | tt | 0.74 dB | extracted | `.ci/run` of 61d43ee |
| Upper -3 dB corner into 5 pF | at least 2 MHz | 7.59 MHz | ss_cold | 5.59 MHz | extracted | `.ci/run` of 61d43ee |
| High-pass corner, slow mode | at most 1000 Hz | 655 Hz (312 to 655) | ff_hot | 345 Hz | extracted | `.ci/run` of 61d43ee |
| Input-referred noise at 100 kHz | at most 6 nV/√Hz | 5.35 nV/√Hz | tt | 0.65 nV/√Hz | extracted | `.ci/run` of 61d43ee |
| PSRR, 1 kHz to 1 MHz | at least 40 dB | 62.8 dB (62.8 to 71.5) | ss_cold | 22.8 dB | extracted | `.ci/run` of 61d43ee |
| PSRR under mismatch | at least 40 dB | 65.8 dB, 20 samples | tt | 25.8 dB | extracted | `.ci/run` of 61d43ee |
| Wake-up error from 25 us | at most 20 mV | 0.55 mV (0.41 to 0.55) | tt, opposite rail | 19.45 mV | extracted | `.ci/run` of 61d43ee |
| Wake-up error under mismatch | at most 20 mV | 1.64 mV (0.58 to 1.64), 10 samples from each start | tt, discharged | 18.4 mV | extracted | `.ci/run` of 61d43ee |
| Active current, bridge excluded | at most 3.2 mA | 2.03 mA | tt | 1.17 mA | extracted | `.ci/run` of 61d43ee |
| Power-down current, clock stopped | at most 1 uA | 0.0064 uA | tt | 0.994 uA | extracted | `.ci/run` of 61d43ee |
| Tone gain after wake-up, tt | 32.5 to 35.5 dB | 34.76 dB | tt | 0.74 dB | extracted | `.ci/run` of 61d43ee |
| Tone gain after wake-up | 32.5 to 35.5 dB | 34.76 dB (34.04 to 34.76) | tt | 0.74 dB | extracted | `.ci/run` of 61d43ee |
| Phase margin, worst loop | at least 45° | 54.5° (LNA CMFB) | tt | 9.5° | extracted | `.ci/run` of 61d43ee |
| Bias start-up to 5% | at most 5 us | 0.52 us | ss_cold | 4.48 us | schematic | `.ci/run` of 61d43ee |
| Model gain against transistors at 100 kHz | at most 0.5 dB | 0.012 dB (0.002 to 0.012) | ff_hot | 0.49 dB | model and extracted | `.ci/run` of 61d43ee |
| In-band SNR, 1 mV tone (stretch) | at least 40 dB | 41.3 dB (41.3 to 41.8) | ff_hot | 1.3 dB | model | `.ci/run` of 61d43ee |
| Sequencer testbench failures | 0 | 0, and all 2,048 deposited states reach the end state | | | RTL and routed netlist | `.ci/run` of 61d43ee |
| Unknown sequencer outputs after reset | 0 | 0 | | | RTL and routed netlist | `.ci/run` of 61d43ee |
| Setup slack, slow and fast, 5% derate | at least 0 ns | 5.111 ns | slow | 5.111 ns | routed sequencer | `.ci/run` of 61d43ee |
| Hold slack, slow and fast, 5% derate | at least 0 ns | 0.174 ns | fast | 0.174 ns | routed sequencer | `.ci/run` of 61d43ee |
| Routing and antenna violations | 0 | 0 | | | routed sequencer | `.ci/run` of 61d43ee |

The model's gain agrees with the transistors so closely partly by construction: the model bench reads the pair's gm and the LNA's output resistance at the same operating point as the chain, so the comparison checks the split of the chain into its stages, the gain stage's finite loop gain, the buffers and the servo's high-pass at 100 kHz, and not a prediction from device sizes. The model's own figures at the three corners are below, next to the transistors' where the benches read the same figure.

| Figure | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|
| Gain at 100 kHz, model / transistors | 34.755 / 34.760 dB | 34.037 / 34.039 dB | 34.072 / 34.084 dB | model, extracted |
| Upper corner, model / transistors | 9.56 / 9.68 MHz | 7.63 / 7.59 MHz | 11.21 / 11.63 MHz | model, extracted |
| High-pass corner in slow mode, model / transistors | 489 / 483 Hz | 315 / 313 Hz | 666 / 657 Hz | model, extracted |
| High-pass corner in fast and mid mode | 240 kHz, 47 kHz | 158 kHz, 26 kHz | 320 kHz, 65 kHz | model |
| Input-referred noise at 100 kHz | 5.75 nV/√Hz | 5.81 nV/√Hz | 5.98 nV/√Hz | model |
| Output offset, model / transistors | -3.41 / -3.38 mV | -1.59 / -1.58 mV | -4.97 / -4.93 mV | model, extracted |

Beyond the three locked corners, `make crossings` ran the block testbenches, the chain's ac and startup benches and one wake-up at the 24 crossings of ss, ff, sf and fs with 1.62 and 1.98 V, -40 and 85 °C, and the passives at the other extreme from the transistors (schematic, 50 ns step marker and the default solver). The chain gain stays within 33.11 to 34.90 dB and the wake-up error within 0.32 to 3.97 mV there. One block figure misses the project's own limit: afe_bias's reference current to afe_gain is 15.66 uA against 15.5 uA at fs, low passives, 1.98 V and 85 °C, where the chain rows still hold. `doc/crossings.csv` lists every figure with its limit.

## Curves

Each curve names the run that made it and its source in its title.

Gain and phase at the three corners (extracted, `make curves`):

![Gain and phase](plots/gain_phase.png)

Input-referred noise density at tt (extracted, `make curves`):

![Noise density](plots/noise_tt.png)

Supply rejection at the three corners (extracted, `make curves`):

![PSRR](plots/psrr.png)

Wake-up at tt from the discharged servo capacitor and from the opposite rail (extracted, `.ci/run`):

![Wake-up, discharged](plots/wake_tt.png)

![Wake-up, opposite rail](plots/wake_tt_opposite_rail.png)

The step into slow mode at tt, output and servo capacitor voltage (extracted, `make curves`):

![Step into slow mode](plots/slow_step_tt.png)

The model's records at the three corners, gain in slow mode, input-referred amplifier noise, the output offset that the servo leaves against the bridge imbalance, and the SNR against the tone amplitude (model, `make records`; the tables are in `doc/records/`):

![Model records](plots/model_records.png)

## Layouts

The input stage and the servo OTA are drawn, and every extracted row above runs on their extracted netlists. Both pass Magic's and KLayout's DRC and netgen's LVS in `signoff/afe_lna.toml` and `signoff/afe_servo_ota.toml`, which also hold the LNA's gain (17.7 to 20.5 dB, 19.16 to 19.91 dB extracted) and the servo OTA's slow-mode transconductance (10 to 35 nS, 18.4 to 19.1 nS extracted) at the three corners.

| Layout | Size | Extracted devices |
|---|---|---|
| `afe_lna` | 233 x 392 um | 99 MOSFETs (12 shorted dummies), 33 resistors, 1 MIM capacitor |
| `afe_servo_ota` | 230 x 96 um | 150 MOSFETs (15 shorted dummies), 1 MIM capacitor |

The LNA has a common-centroid input pair with dummies and interdigitated loads and source resistors (`layout/afe_lna.py`, `make layout`):

![afe_lna layout](plots/afe_lna_layout.png)

The servo OTA has matched mirrors and tail units in guard rings (`layout/afe_servo_ota.py`, `make layout`):

![afe_servo_ota layout](plots/afe_servo_ota_layout.png)

The sequencer runs through the kit's stock OpenROAD flow for sky130hd (`flow/run.py`) to a 50 x 50 um block of 74 logic cells with 11 flops, 16 tap cells and 133 fill cells, routed with no violation. `make build` labels its GDS, and `signoff/afe_sequencer.toml` checks it in Magic's and KLayout's DRC and netgen's LVS (tap and fill cells included) and holds its delay from the clock edge to preset, with afe_core's loads, to at most 10 ns (1.24 to 2.65 ns at the three corners, extracted). Its extraction has 856 MOSFETs with their junction areas and 545 fF of wiring capacitance, and every chip bench simulates it:

![Routed sequencer](plots/afe_sequencer_routed.png)

## Using the block

Hold en low while the microcontroller sleeps, and keep clk stopped. The front end then draws about 6 nA. To read the bridge, raise en and run the clock until ready is high. Wait 5 us after ready before the first conversion. The clock may stop after ready, and the CPU may run on the same rail. en enters through a Schmitt receiver, so its edge may be as slow as you like; the sequencer sees the receiver's own edge of at most 0.26 ns. A read of a 1 mV, 100 kHz tone after wake-up gives 34.0 to 34.8 dB of gain at the three corners.
