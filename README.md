# athmr-afe

athmr-afe is a power-gated read front end for a 240 Ω magnetoresistive sensor bridge, built from SKY130 transistors to sit beside a microcontroller on its 1.8 V rail. It biases the bridge, amplifies the bridge signal by 34 dB, removes the bridge offset with a DC servo, and drives an ADC with 5 pF per side. The servo's long time constant comes from scaling its OTA's current down, not from a large capacitor. On enable the same loop runs at a high corner and is stepped down by a small sequencer, so that the output is valid 25 us after enable whatever charge the servo capacitor held.

## Block diagram

```
                        vref_brg                                      ADC, 5 pF per side
                           |                                               ^      ^
  bridge  brg <---- afe_sensor_bias                                        |      |
  240 ohm                                                                outp   outn
    |                                                                      |      |
    +-- inp/inn --> afe_lna --x1p/x1n--> afe_gain --x2p/x2n--> afe_buffer (x2)
                       ^                                                   |
                       |  correction current                               |
                  afe_servo_inj <--- vc (Cs 10 pF to vf) <--- afe_servo_ota <--+
                       ^                                   ^
                vref_srv, settle              preset, fast, mid
                                                           |
  clk --> afe_clock_rx --> afe_sequencer (routed sky130_fd_sc_hd cells) --> ready
                                ^
  en  --> afe_en_rx --> every block and afe_sequencer
                        afe_bias --ib_bg--> afe_bgood --bgood--> afe_sequencer
                        afe_bias feeds every other block a reference current and the four reference voltages
```

| Cell | Function | Ports after vdd vss |
|---|---|---|
| `afe_bias` | Beta multiplier with start-up, one 10 uA sink for each block, and four references from one temperature-compensated node | en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg ib_bg |
| `afe_bgood` | Bias-good, high while en is high, the core's current runs and the rail is above its threshold (1.52 V rising, 1.48 V falling), which a rail detector of its own sets as a bandgap sum of resistor ratios; every fall lasts at least 1 us | en ib bgood |
| `afe_sensor_bias` | Regulator that holds the bridge top at vref_brg (0.49 V, 2.1 mA); its reference filter is bypassed while settle is high | en ib vref settle brg |
| `afe_lna` | PMOS-lvt input pair, gain R_L/(R_S/2 + 1/gm) = 10, own CMFB to vcm1 | en ib vcm inp inn outp outn |
| `afe_gain` | Two-stage Miller amplifier with R_F/R_in feedback, gain 5, own CMFB to vcm2 | en ib vcm inp inn outp outn |
| `afe_buffer` | Unity-gain class-AB buffer into 5 pF, one per side | en ib in out |
| `afe_servo_ota` | Symmetrical OTA in weak inversion. Its tail is a fast copy of the reference plus one small mirror fed by a 0.15 uA keeper in fast and mid and by a 1.1 nA divider in slow mode. Holds the preset switch on vc | en ib preset fast mid inp inn vc vref |
| `afe_servo_inj` | Degenerated pair that steers up to ±50 uA into the LNA outputs from vc against a filtered vref_srv (vf), bypassed while settle is high; holds Cs between vc and vf | en ib settle vc vref outp outn |
| `afe_clock_rx` | Schmitt-trigger clock receiver that stops the sequencer clock once ready is high | in hold out |
| `afe_en_rx` | Schmitt-trigger enable receiver with a driver into every block's enable and the sequencer | in out |
| `afe_sequencer` | `rtl/afe_sequencer.sv` through the kit's OpenROAD flow, drawn and simulated as extracted from its routed layout | clk en bgood preset fast mid settle ready |
| `afe_analog` | All analog blocks with wire-load estimates between them (not a leaf) | en preset fast mid settle inp inn brg outp outn bgood |
| `afe_core` | `afe_analog`, `afe_en_rx`, `afe_clock_rx` and `afe_sequencer` (not a leaf) | clk en inp inn brg outp outn ready |

The sequencer starts once en and bgood are both high and runs from the microcontroller's 1 MHz clock. bgood rises 0.5 to 0.9 us after en. Preset is asserted from en until about 5 us, fast from 5 to 11 us and mid from 11 to 19 us, after which the servo runs in its slow state and ready is asserted. Settle is asserted from en until ready and keeps the reference filters bypassed. Every switch output is one flop, or en combined with one flop, so none glitches when several flops change on one edge. en low or bgood low clears every flop at once, so a power-up with en tied high, or a dip of the rail below about 1.48 V, also leads to a full sequence. The count saturates at its end value and each phase is reloaded from it on every clock edge, so any state that a clear did not reach leads to a full sequence, and ready is high only in the end state.

## Results

The datasheet, `doc/datasheet.md`, gives the same results with the pins, the wake-up timing and the main curves. The table below comes from `signoff run signoff/afe.toml` in the `.ci/run` pass of commit 61d43ee in a fresh clone with an empty HOME (the run of `make test`). `afe_lna`, `afe_servo_ota` and `afe_sequencer` are drawn, so every row of `signoff/afe.toml` is simulated with their netlists extracted from the layouts (capacitance only), and the other blocks as schematics with wire-load estimates between them. A row holds at tt, ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, low) unless its limit names one corner, and the mismatch rows hold in every one of their fixed-seed samples at tt. The worst figure, its corner and its margin to the limit are given.

That pass ended in SIGNOFF FAIL on `signoff/afe.toml` for two causes, both repaired in the benches after it. The 10 us ramp at ss_cold, which then ran without step markers, asserted ready late and restarted its sequence in the transient, so ready was low at the end of the run; its markers are back, and the repaired bench's figures below are from `signoff sim signoff/afe.toml ramp` on the next commit. The servo capacitor fault's patch no longer applied to the new `afe_servo_inj`, and was made again for it. Every other row of the front end, and the three drawn blocks' configurations, passed in it. The `.ci/run` pass of e61d719, with the same netlists and the repaired benches, in a fresh clone with an empty HOME and nothing beside it, ended in SIGNOFF PASS on all four configurations in 80.8 minutes, and the worst, least and greatest figures of its rows are those of the tables below to the digits given.

| Row | Limit | Worst figure | Where | Margin | Source | State |
|---|---|---|---|---|---|---|
| gain | 32.5 to 35.5 dB | 34.76 dB (34.04 to 34.76 dB) | tt | 0.74 dB | extracted | met |
| bandwidth | at least 2 MHz | 7.59 MHz | ss_cold | 5.59 MHz | extracted | met |
| highpass | at most 1000 Hz | 655 Hz (312 to 655 Hz) | ff_hot | 345 Hz | extracted | met |
| noise | at most 6 nV/√Hz | 5.35 nV/√Hz | tt | 0.65 nV/√Hz | extracted | met |
| psrr | at least 40 dB | 62.8 dB (62.8 to 71.5 dB) | ss_cold | 22.8 dB | extracted | met |
| psrr_mismatch | at least 40 dB | 65.8 dB | tt, 20 samples | 25.8 dB | extracted | met |
| wake | at most 20 mV | 0.55 mV (0.41 to 0.55 mV) | tt, from the opposite rail | 19.45 mV | extracted | met |
| wake_mismatch | at most 20 mV | 1.64 mV (0.58 to 1.64 mV) | tt, 10 samples from each servo start | 18.4 mV | extracted | met |
| active_current | at most 3.2 mA | 2.03 mA | tt | 1.17 mA | extracted | met |
| sleep_current | at most 1 uA | 0.0064 uA | tt | 0.994 uA | extracted | met |
| function_tt | 32.5 to 35.5 dB | 34.76 dB | tt | 0.74 dB | extracted | met |
| function | 32.5 to 35.5 dB | 34.76 dB (34.04 to 34.76 dB) | tt | 0.74 dB | extracted | met |
| stability | at least 45° | 54.5° (LNA CMFB) | tt | 9.5° | extracted | met |
| startup | at most 5 us | 0.52 us | ss_cold | 4.48 us | schematic (afe_bias and afe_bgood are not drawn) | met |
| model_agreement | at most 0.5 dB | 0.012 dB (0.002 to 0.012 dB) | ff_hot | 0.49 dB | model against extracted | met |
| snr (stretch) | at least 40 dB | 41.3 dB (41.3 to 41.8 dB) | ff_hot | 1.3 dB | model | met |
| logic_bench | 0 failures | 0, and all 2,048 deposited states reach the end state | | | RTL and routed netlist | met |
| logic_reset | 0 unknown outputs | 0 | | | RTL and routed netlist | met |
| flow_setup | at least 0 ns | 5.111 ns | slow | 5.111 ns | routed sequencer | met |
| flow_hold | at least 0 ns | 0.174 ns | fast | 0.174 ns | routed sequencer | met |
| flow_route | 0 violations | 0 | | | routed sequencer | met |

The project's own rows for power-up, dips of the rail, the second imbalance sign and bias-good, in `signoff/afe_project.limits.toml`, gave these figures in the same pass (LNA, servo OTA and sequencer extracted, the other blocks schematic). The 100 us ramp is from `make powerup` on 623cb78, whose 1 ms runs did not finish on this build (see `signoff/pending`), so `doc/records/powerup_ramps.csv` is not written yet.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| powerup_error, 10 us ramp | at most 20 mV | 0.48 mV | 0.82 mV | 0.48 mV | met in the `.ci/run` pass of e61d719 and in `signoff sim signoff/afe.toml ramp` on 623cb78, with the markers back; the CI pass of 61d43ee failed at ss_cold without them |
| powerup_ready, 10 us ramp | 0 us | 0 us | 0 us | 0 us | as above |
| powerup_error, 100 us ramp | at most 20 mV | 0.22 mV | 0.30 mV | 1.83 mV | met in `make powerup`, ready never early |
| powerup_error, 1 ms ramp | at most 20 mV | never finished | never finished | 5.99 mV (signoff sim, kit cells' bare netlist) | open, in `signoff/pending` |
| brownout_error, 5 us dip to 1.0 V | at most 20 mV | 0.48 mV | 0.31 mV | 0.48 mV | met |
| brownout_ready | at most 1 us | 0.28 us | 0.39 us | 0.41 us | met |
| dip_hold_error, 5 us dip to 1.55 V | at most 20 mV | | 1.65 mV | 4.67 mV | met |
| dip_hold_ready | 0 us | | 0 us | 0 us | met |
| wake_negative, both servo starts | at most 20 mV | | 1.60 and 1.61 mV | 0.81 and 0.81 mV | met |
| bgood_rise_threshold | at most 1.60 V | 1.526 V | 1.525 V | 1.521 V | met |
| bgood_fall_threshold | at least 1.40 V | 1.486 V | 1.483 V | 1.484 V | met |
| bgood_rise_threshold_mismatch, 20 samples | at most 1.60 V | | 1.505 to 1.543 V (both corners) | | met |
| bgood_fall_threshold_mismatch, 20 samples | at least 1.40 V | | 1.465 to 1.501 V (both corners) | | met |
| bgood_delay, woken at 1.62 V | at most 1 us | 0.65 us | 0.89 us | 0.49 us | met |
| bgood_delay_mismatch, 10 samples | at most 1 us | 0.63 to 0.67 us | 0.84 to 0.92 us | | met |

The drawn blocks have their own configurations, each of which ended in SIGNOFF PASS in the same pass. `signoff/afe_lna.toml` holds the LNA's gain in the front end at 100 kHz to 17.7 to 20.5 dB (19.16 to 19.91 dB, extracted), `signoff/afe_servo_ota.toml` holds the servo OTA's slow-mode transconductance to 10 to 35 nS (18.4 to 19.1 nS, extracted), and `signoff/afe_sequencer.toml` holds the sequencer's delay from the clock edge to preset, with afe_core's loads, to at most 10 ns (1.24 to 2.65 ns, extracted). All three pass Magic's and KLayout's DRC and netgen's LVS.

| Layout | Size | Extracted devices |
|---|---|---|
| `afe_lna` | 233 x 392 um | 99 MOSFETs (12 shorted dummies), 33 resistors, 1 MIM capacitor |
| `afe_servo_ota` | 230 x 96 um | 150 MOSFETs (15 shorted dummies), 1 MIM capacitor |
| `afe_sequencer` | 50 x 50 um | 856 MOSFETs in 74 logic cells, 16 tap and 133 fill cells, 2 poly resistors of the tie cell, 545 fF of wiring |

![afe_lna layout](doc/plots/afe_lna_layout.png)

![afe_servo_ota layout](doc/plots/afe_servo_ota_layout.png)

The startup bench also holds the four references to their windows at every corner (vref_brg and vcm2 within 0.45 to 0.55 V, vref_srv and vcm1 within 0.34 to 0.46 V). `make crossings` ran the block testbenches, the bias-good threshold ramp and the chain's ac and startup benches at all 24 crossings with `--skip-wake` (schematic, passes dd4010d, bbf7bc0 and d09de98, which `doc/crossings.csv` names row by row). The chain gain stays within 33.11 to 34.90 dB, and bias-good's thresholds within 1.519 to 1.525 V rising and 1.480 to 1.485 V falling. The table's 24 wake rows (0.32 to 3.97 mV) are from an earlier pass, before afe_bgood and the extracted sequencer, and the wake runs were not made again. One block figure misses (see `signoff/pending`).

The wake-up at tt from the `.ci/run` pass of 61d43ee, with the servo capacitor discharged and at the opposite rail (LNA, servo OTA and sequencer extracted). The output is within 0.55 mV of its final value from 25 us on, and the step into slow mode comes at 20.5 us, because bias-good now rises after the first clock edge at tt:

![Wake-up at tt, servo capacitor discharged](doc/plots/wake_tt.png)

![Wake-up at tt, servo capacitor at the opposite rail](doc/plots/wake_tt_opposite_rail.png)

`make demo` runs the wake and read benches at tt on the schematic, with the sequencer extracted, and writes the same kind of plots under `build/demo/`. The tone read below is from `make demo` in a fresh clone of 61d43ee with an empty HOME (schematic with the sequencer extracted, tt, 34.75 dB):

![Tone read at tt](doc/plots/read_tt.png)

The gm/ID curves that the devices were sized from are in `doc/plots/gmid.png` (schematic, `tools/gmid.py`).

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT` and OpenROAD's flow scripts under `$FLOW_HOME` (both must be set, and make stops with an error where one is missing), ngspice, Yosys with `read_slang`, Magic, netgen, KLayout, Icarus Verilog, OpenROAD, Python 3 with its venv module, and the sign-off command `signoff`, which the machine provides. `signoff` judges every row of the specification, and the layouts' DRC and LVS. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`.

On a fresh machine, these two commands do all the set-up:

```
make demo     # wake-up and tone read of the whole front end at tt, with plots in build/demo/
make test     # the project's tests and signoff run on every configuration in signoff/
```

Both first install the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, gdstk) into an environment of the project's own, `build/venv`, which the Makefile puts first on PATH for its recipes and for every script that `signoff` runs, and build under `build/` the two drawn layouts and the sequencer, which runs through the kit's OpenROAD flow to a labelled GDS whose extracted netlist (`build/extracted/afe_sequencer.spice`, from `signoff extract`) every chip bench and `make demo` simulate. `make demo` runs the tone read and the wake-up side by side, prints the tone gain and the wake-up error, and writes `build/demo/read.png` and `build/demo/wake.png`. `make test` runs `pytest` on `tests/`, then `signoff run` on `signoff/afe.toml`, with `signoff/afe_lna.toml`, `signoff/afe_servo_ota.toml` and `signoff/afe_sequencer.toml` beside it (their logs are printed when all four have ended), and prints `signoff/pending`. `.ci/run` installs the Debian packages that it calls (make, patch, git, the Python venv module and time), checks the chip tools, and calls `make build` and `make test`.

`make curves` reruns the ac, psrr, noise and wake benches with `signoff sim` and redraws the datasheet's curves, and `make records` runs the model bench at the three corners and writes the model's records to `doc/records/` and `doc/plots/model_records.png`. `python3 tools/sequencer_bench.py` runs the sequencer's testbench, the bench that deposits every state of its flops, and the reset test, and `python3 flow/run.py` the sequencer's flow.

`make crossings` runs each block testbench, the bias-good threshold ramp, the chain's `ac` and `startup` benches and one wake-up at the 24 crossings of process, supply, temperature and passives that the specification's ranges allow, and writes `doc/crossings.csv` (schematic). `make plots` redraws the layout plots in `doc/plots/`, and `make gmid-plot` the gm/ID plot. `make powerup` runs the power-up with en tied to a rail that ramps in 100 us and in 1 ms at the three corners, on POWERUP_JOBS cores (6 unless you set it), and writes `doc/records/powerup_ramps.csv`, failures too; the sign-off runs the 10 us ramp. A 1 ms run takes about an hour of CPU time.

While you work, run one bench at one corner with `signoff sim signoff/afe.toml BENCH --corner tt --samples 0`, and a block testbench with `python3 tools/runblock.py bench/blocks/NAME.spice --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit for each block |
| `rtl/` | The sequencer in SystemVerilog |
| `tb/` | The sequencer's self-checking testbench and reset test |
| `flow/` | The sequencer's OpenROAD flow configuration, constraints and script |
| `model/` | The behavioural model of the chain, its bench and its records |
| `layout/` | gdstk scripts that draw `afe_lna` and `afe_servo_ota`, with their shared primitives |
| `bench/` | ngspice testbenches of the limits, the board around the chip (`board.inc`, `mcu.inc`), and block testbenches in `bench/blocks/` |
| `tools/` | gm/ID tables, netlist conversion of the sequencer, measurements, the loop-gain bench, the crossed-corner sweep and the demonstration |
| `signoff/` | The locked limits, the sign-off configurations, the crossings and the open items |
| `doc/` | The datasheet, design notes, the design review table, the crossed-corner table, the model's records and plots |
| `tests/` | Tests of the measurements and scripts, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
