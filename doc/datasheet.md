# athmr-afe datasheet

athmr-afe is a power-gated read front end for a 240 Ω magnetoresistive sensor bridge, built from SKY130 transistors to sit beside a microcontroller on its 1.8 V rail. It holds the bridge top at 0.5 V, amplifies the bridge's differential signal by 34 dB, removes the bridge's DC imbalance with a slow servo loop, and drives an ADC with 5 pF per side. You enable it with one pin and clock it from the microcontroller's 1 MHz clock. About 19 us after enable it asserts ready, and from 25 us after enable its output is valid, whatever charge the servo capacitor held while it slept.

The servo's long time constant comes from scaling its OTA's tail current down to about 1 nA, not from a large capacitor. On enable, the servo capacitor is first held at its neutral point, then the loop runs at a high corner to acquire the bridge imbalance, and is stepped down twice to its final corner of a few hundred hertz.

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V, the rail shared with the microcontroller |
| vss | supply | ground |
| en | input | high powers every block and starts the wake-up sequence; low powers down and clears the sequencer |
| clk | input | microcontroller clock, 1 MHz, needed from enable until ready; it may stop after ready |
| brg | output | bridge top, held at 0.49 V; about 2.1 mA into a 240 Ω bridge |
| inp, inn | input | the bridge's two mid-points |
| outp, outn | output | differential output, common mode 0.5 V, into an ADC of 5 pF per side |
| ready | output | high once the servo has reached its final corner; the output is valid 5 us later |

## Operating conditions

| Parameter | Range |
|---|---|
| Supply | 1.62 to 1.98 V |
| Temperature | -40 to 85 °C |
| Bridge | 240 Ω arms, imbalance up to ±5 mV at the mid-points |
| Load | 5 pF per output to ground |
| Clock | 1 MHz from a GPIO, edges of a few ns |

## Modes and wake-up

The sequencer counts rising clock edges after en rises. Its first two edges synchronise en. en low clears every flop at once, so that a short drop of en, or a clock that stopped during the sequence, always leads to a full sequence at the next enable. After ready the sequencer holds its state and needs no clock.

| Phase | Rising clock edges after en | Time after en at 1 MHz | Servo |
|---|---|---|---|
| Preset | 0 to 5 | 0 to about 5 us | vc held at vref_srv, reference filters bypassed (settle) |
| Fast | 5 to 11 | about 5 to 11 us | tail about 0.85 uA, high-pass corner near 300 kHz |
| Mid | 11 to 19 | about 11 to 19 us | tail about 0.14 uA, high-pass corner near 50 kHz |
| Slow (ready) | from 19 | from about 19 us | tail about 1.1 nA, high-pass corner 310 to 660 Hz |

The output is within 20 mV of its final value from 25 us after enable on. The step into slow mode moves it by about 2 mV, as the curve below shows.

## Results

Every row of the specification holds at three corners, tt (tt, 1.8 V, 27 °C), ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, low), unless its limit names one corner. The mismatch rows hold in every fixed-seed sample at tt. Rows marked extracted ran with `afe_lna` and `afe_servo_ota` extracted from their layouts (capacitance) and the other blocks as schematics with wire-load estimates. The transistor figures are from `signoff run signoff/afe.toml` in the `.ci/run` pass named below.

RESULTS_TABLE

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

MODEL_CURVES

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

ROUTED_SEQUENCER

## Using the block

Hold en low while the microcontroller sleeps, and keep clk stopped. The front end then draws about 6 nA. To read the bridge, raise en and run the clock until ready is high. Wait 5 us after ready before the first conversion. The clock may stop after ready, and the CPU may run on the same rail. A read of a 1 mV, 100 kHz tone after wake-up gives 34.0 to 34.8 dB of gain at the three corners.
