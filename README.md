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
                  afe_servo_inj <--- vc (Cs 10 pF) <--- afe_servo_ota <----+
                       ^                                   ^
                vref_srv, settle              preset, fast, mid
                                                           |
  clk --> afe_clock_rx --> afe_sequencer (sky130_fd_sc_hd cells) --> ready
  en  --> afe_en_rx --> every block and afe_sequencer; afe_bias feeds each block a reference current and
                        the four reference voltages, and afe_sequencer bgood
```

| Cell | Function | Ports after vdd vss |
|---|---|---|
| `afe_bias` | Beta multiplier with start-up, one 10 uA sink for each block, four references from one temperature-compensated node, and bias-good from the core current and a rail comparator (about 1.51 V rising, 1.47 V falling at tt), whose every fall lasts at least 1 us | en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg bgood |
| `afe_sensor_bias` | Regulator that holds the bridge top at vref_brg (0.49 V, 2.1 mA); its reference filter is bypassed while settle is high | en ib vref settle brg |
| `afe_lna` | PMOS-lvt input pair, gain R_L/(R_S/2 + 1/gm) = 10, own CMFB to vcm1 | en ib vcm inp inn outp outn |
| `afe_gain` | Two-stage Miller amplifier with R_F/R_in feedback, gain 5, own CMFB to vcm2 | en ib vcm inp inn outp outn |
| `afe_buffer` | Unity-gain class-AB buffer into 5 pF, one per side | en ib in out |
| `afe_servo_ota` | Symmetrical OTA in weak inversion. Its tail is a fast copy of the reference plus one small mirror fed by a 0.15 uA keeper in fast and mid and by a 1.1 nA divider in slow mode. Holds the preset switch on vc | en ib preset fast mid inp inn vc vref |
| `afe_servo_inj` | Degenerated pair that steers up to ±50 uA into the LNA outputs from vc against a filtered vref_srv, bypassed while settle is high; holds Cs | en ib settle vc vref outp outn |
| `afe_clock_rx` | Schmitt-trigger clock receiver that stops the sequencer clock once ready is high | in hold out |
| `afe_en_rx` | Schmitt-trigger enable receiver with a driver into every block's enable and the sequencer | in out |
| `afe_sequencer` | `rtl/afe_sequencer.sv`, synthesised to sky130_fd_sc_hd and simulated as transistors | clk en bgood preset fast mid settle ready |
| `afe_analog` | All analog blocks with wire-load estimates between them (not a leaf) | en preset fast mid settle inp inn brg outp outn bgood |
| `afe_core` | `afe_analog`, `afe_en_rx`, `afe_clock_rx` and `afe_sequencer` (not a leaf) | clk en inp inn brg outp outn ready |

The sequencer starts once en and bgood are both high and runs from the microcontroller's 1 MHz clock. bgood rises 0.3 to 0.6 us after en. Preset is asserted from en until about 5 us, fast from 5 to 11 us and mid from 11 to 19 us, after which the servo runs in its slow state and ready is asserted. Settle is asserted from en until ready and keeps the reference filters bypassed. Every switch output is one flop, or en combined with one flop, so none glitches when several flops change on one edge. en low or bgood low clears every flop at once, so a power-up with en tied high, or a dip of the rail below about 1.45 V, also leads to a full sequence. The count saturates at its end value and each phase is reloaded from it on every clock edge, so any state that a clear did not reach leads to a full sequence, and ready is high only in the end state.

## Results

The datasheet, `doc/datasheet.md`, gives the same results with the pins, the wake-up timing and the main curves. The table below comes from `signoff run signoff/afe.toml` in the `.ci/run` pass of commit 4f386b5 in a fresh clone with an empty HOME (the run of `make test`), which ended in SIGNOFF PASS on all three configurations, with `signoff/pending` printed. `afe_lna` and `afe_servo_ota` are drawn, so every row of `signoff/afe.toml` is simulated with their netlists extracted from the layouts (capacitance only), and the other blocks as schematics with wire-load estimates between them. A row holds at tt, ss_cold (ss, 1.62 V, -40 °C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 85 °C, low) unless its limit names one corner, and the mismatch rows hold in every one of their fixed-seed samples at tt. The worst figure, its corner and its margin to the limit are given.

| Row | Limit | Worst figure | Where | Margin | Source | State |
|---|---|---|---|---|---|---|
| gain | 32.5 to 35.5 dB | 34.76 dB (34.04 to 34.76 dB) | tt | 0.74 dB | extracted | met |
| bandwidth | at least 2 MHz | 7.59 MHz | ss_cold | 5.59 MHz | extracted | met |
| highpass | at most 1000 Hz | 657 Hz | ff_hot | 343 Hz | extracted | met |
| noise | at most 6 nV/√Hz | 5.41 nV/√Hz | tt | 0.59 nV/√Hz | extracted | met |
| psrr | at least 40 dB | 53.6 dB | ss_cold | 13.6 dB | extracted | met |
| psrr_mismatch | at least 40 dB | 55.4 dB | tt, 20 samples | 15.4 dB | extracted | met |
| wake | at most 20 mV | 0.81 mV (0.37 to 0.81 mV) | ff_hot, from the opposite rail | 19.2 mV | extracted | met |
| wake_mismatch | at most 20 mV | 1.11 mV (0.18 to 1.11 mV) | tt, 10 samples from each servo start | 18.9 mV | extracted | met |
| active_current | at most 3.2 mA | 2.00 mA | tt | 1.20 mA | extracted | met |
| sleep_current | at most 1 uA | 0.006 uA | tt | 0.994 uA | extracted | met |
| function_tt | 32.5 to 35.5 dB | 34.76 dB | tt | 0.74 dB | extracted | met |
| function | 32.5 to 35.5 dB | 34.76 dB (34.04 to 34.76 dB) | tt | 0.74 dB | extracted | met |
| stability | at least 45° | 54.5° (LNA CMFB) | tt | 9.5° | extracted | met |
| startup | at most 5 us | 0.52 us | ss_cold | 4.48 us | schematic (afe_bias is not drawn) | met |
| model_agreement | at most 0.5 dB | 0.011 dB (0.002 to 0.011 dB) | ff_hot | 0.49 dB | model against extracted | met |
| snr (stretch) | at least 40 dB | 41.3 dB (41.3 to 41.7 dB) | ff_hot | 1.3 dB | model | met |
| logic_bench | 0 failures | 0, and all 2,048 deposited states reach the end state | | | RTL and netlist | met |
| logic_reset | 0 unknown outputs | 0 (0 in 55,809 samples of the netlist runs) | | | RTL and netlist | met |
| flow_setup | at least 0 ns | 5.111 ns | slow | 5.111 ns | routed sequencer | met |
| flow_hold | at least 0 ns | 0.174 ns | fast | 0.174 ns | routed sequencer | met |
| flow_route | 0 violations | 0 | | | routed sequencer | met |

The project's own rows for power-up, the brown-out, the second imbalance sign and bias-good, in `signoff/afe_project.limits.toml`, gave these figures in the same pass (LNA and servo OTA extracted, the other blocks schematic). The 100 us ramp is from a `signoff sim` of the ramp bench on this build, and the 1 ms ramp from the stopped pass of 7f18f06; `make powerup` was not run on this build.

| Row | Limit | tt | ss_cold | ff_hot | State |
|---|---|---|---|---|---|
| powerup_error, 10 us ramp | at most 20 mV | 0.65 mV | 0.42 mV | 0.76 mV | met |
| powerup_error, 100 us ramp | at most 20 mV | 1.29 mV | 0.73 mV | 5.39 mV | met in `signoff sim signoff/afe.toml ramp --at t_ramp=1e-4` on this build, ready never early; `make powerup` not run |
| powerup_error, 1 ms ramp (make powerup) | at most 20 mV | never finished | never finished | 20.4 mV | open, in `signoff/pending` |
| powerup_ready, 10 us ramp | 0 us | 0 us | 0 us | 0 us | met |
| brownout_error | at most 20 mV | 0.65 mV | 0.36 mV | 0.76 mV | met |
| brownout_ready | at most 1 us | 0.02 us | 0.11 us | 0 us | met |
| wake_negative, both servo starts | at most 20 mV | | 0.85 and 0.97 mV | 0.82 and 0.82 mV | met |
| bgood_delay | at most 1 us | 0.42 us | 0.60 us | 0.30 us | met |
| bgood_delay_mismatch, 10 samples | at most 1 us | 0.40 to 0.45 us | | | met |

The drawn blocks have their own configurations. `signoff/afe_lna.toml` holds the LNA's gain in the front end at 100 kHz to 17.7 to 20.5 dB (19.16 to 19.91 dB, extracted), and `signoff/afe_servo_ota.toml` holds the servo OTA's slow-mode transconductance to 10 to 35 nS (18.4 to 19.1 nS, extracted). Both pass Magic's and KLayout's DRC and netgen's LVS.

| Layout | Size | Extracted devices |
|---|---|---|
| `afe_lna` | 233 x 392 um | 99 MOSFETs (12 shorted dummies), 33 resistors, 1 MIM capacitor |
| `afe_servo_ota` | 230 x 96 um | 150 MOSFETs (15 shorted dummies), 1 MIM capacitor |

![afe_lna layout](doc/plots/afe_lna_layout.png)

![afe_servo_ota layout](doc/plots/afe_servo_ota_layout.png)

The startup bench also holds the four references to their windows at every corner (vref_brg and vcm2 within 0.45 to 0.55 V, vref_srv and vcm1 within 0.34 to 0.46 V). `make crossings` ran the block testbenches, the chain's ac and startup benches and one wake run at all 24 crossings. The chain gain stays within 33.11 to 34.90 dB and the wake error within 0.32 to 3.97 mV (schematic). `doc/crossings.csv` lists every figure of that sweep with its limit, and one block figure missed there (see `signoff/pending`).

The wake-up at tt from the `.ci/run` pass, with the servo capacitor discharged and at the opposite rail (extracted LNA and servo OTA). The output is within about 1 mV of its final value from 25 us on, and the step into slow mode at 19.5 us moves it by about 1.7 mV:

![Wake-up at tt, servo capacitor discharged](doc/plots/wake_tt.png)

![Wake-up at tt, servo capacitor at the opposite rail](doc/plots/wake_tt_opposite_rail.png)

`make demo` runs the wake and read benches at tt on the schematic and writes the same kind of plots under `build/demo/`. The tone read below is from `make demo` (schematic, tt, 34.75 dB):

![Tone read at tt](doc/plots/read_tt.png)

The gm/ID curves that the devices were sized from are in `doc/plots/gmid.png` (schematic, `tools/gmid.py`).

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT` and OpenROAD's flow scripts under `$FLOW_HOME` (both must be set, and make stops with an error where one is missing), ngspice, Yosys with `read_slang`, Magic, netgen, KLayout, Icarus Verilog, OpenROAD, Python 3 with its venv module, and the sign-off command `signoff`, which the machine provides. `signoff` judges every row of the specification, and the layouts' DRC and LVS. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`.

On a fresh machine, these two commands do all the set-up:

```
make demo     # wake-up and tone read of the whole front end at tt, with plots in build/demo/
make test     # the project's tests and signoff run on every configuration in signoff/
```

Both first install the Python packages of `requirements.txt` (numpy, scipy, matplotlib, pytest, gdstk) into an environment of the project's own, `build/venv`, which the Makefile puts first on PATH for its recipes and for every script that `signoff` runs, and build the sequencer netlist and the two layouts under `build/`. `make demo` runs the tone read and the wake-up side by side, prints the tone gain and the wake-up error, and writes `build/demo/read.png` and `build/demo/wake.png`. `make test` runs `pytest` on `tests/`, then `signoff run` on `signoff/afe.toml`, `signoff/afe_lna.toml` and `signoff/afe_servo_ota.toml`, and prints `signoff/pending`. `.ci/run` installs the Debian packages that it calls (make, patch, git, the Python venv module and time), checks the chip tools, and calls `make build` and `make test`.

`make curves` reruns the ac, psrr, noise and wake benches with `signoff sim` and redraws the datasheet's curves, and `make records` runs the model bench at the three corners and writes the model's records to `doc/records/` and `doc/plots/model_records.png`. `python3 tools/sequencer_bench.py` runs the sequencer's testbench, the bench that deposits every state of its flops, and the reset test, and `python3 flow/run.py` the sequencer's flow.

`make crossings` runs each block testbench, the chain's `ac` and `startup` benches and one wake-up at the 24 crossings of process, supply, temperature and passives that the specification's ranges allow, and writes `doc/crossings.csv` (schematic). `make plots` redraws the layout plots in `doc/plots/`, and `make gmid-plot` the gm/ID plot. `make powerup` runs the power-up with en tied to a rail that ramps in 100 us and in 1 ms at the three corners and writes `doc/records/powerup_ramps.csv`, failures too; the sign-off runs the 10 us ramp.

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
