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
                   vref_srv                   preset, fast, mid
                                                           |
  clk --> afe_clock_rx --> afe_sequencer (sky130_fd_sc_hd cells) --> ready
  en  --> every block; afe_bias feeds each block a reference current and the four reference voltages
```

| Cell | Function | Ports after vdd vss |
|---|---|---|
| `afe_bias` | Beta multiplier with start-up, one 10 uA sink for each block, and four references from one temperature-compensated node | en ib_brg ib_lna ib_gain ib_bufp ib_bufn ib_srv ib_inj vcm1 vcm2 vref_srv vref_brg |
| `afe_sensor_bias` | Regulator that holds the bridge top at vref_brg (0.49 V, 2.1 mA) | en ib vref preset brg |
| `afe_lna` | PMOS-lvt input pair, gain R_L/(R_S/2 + 1/gm) = 10, own CMFB to vcm1 | en ib vcm inp inn outp outn |
| `afe_gain` | Two-stage Miller amplifier with R_F/R_in feedback, gain 5, own CMFB to vcm2 | en ib vcm inp inn outp outn |
| `afe_buffer` | Unity-gain class-AB buffer into 5 pF, one per side | en ib in out |
| `afe_servo_ota` | Symmetrical OTA in weak inversion with three tail currents (fast, mid, slow) and the preset switch on vc | en ib preset fast mid inp inn vc vref |
| `afe_servo_inj` | Degenerated pair that steers up to ±50 uA into the LNA outputs from vc; holds Cs | en ib preset vc vref outp outn |
| `afe_clock_rx` | Schmitt-trigger clock receiver that stops the sequencer clock once ready is high | in hold out |
| `afe_sequencer` | `rtl/afe_sequencer.sv`, synthesised to sky130_fd_sc_hd and simulated as transistors | clk en preset fast mid ready |
| `afe_analog` | All analog blocks with wire-load estimates (not a leaf) | en preset fast mid inp inn brg outp outn |
| `afe_core` | `afe_analog`, `afe_clock_rx` and `afe_sequencer` (not a leaf) | clk en inp inn brg outp outn ready |

The sequencer starts on en and runs from the microcontroller's 1 MHz clock. Preset is asserted from en until 5 us, fast from 5 to 11 us and mid from 11 to 19 us, after which the servo runs in its slow state and ready is asserted. en low clears every flop at once.

## Results

RESULTS_TABLE

## Getting started

The project needs the SKY130 PDK under `$PDK_ROOT`, ngspice, Yosys with `read_slang`, Python 3 with numpy, scipy and matplotlib, and the sign-off command `signoff`. `signoff` judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the list of open items in `signoff/pending`.

On a fresh machine, these two commands do all the set-up:

```
make demo     # wake-up and tone read of the whole front end at tt, with plots in build/demo/
make test     # the project's tests and signoff run on every configuration in signoff/
```

`make demo` prints the tone gain and the wake-up error and writes `build/demo/read.png` and `build/demo/wake.png`. `make test` runs `pytest` on `tests/`, then `signoff run signoff/afe.toml`, and prints `signoff/pending`. `.ci/run` installs the Python packages and calls `make build` and `make test`.

While you work, run one bench at one corner with `signoff sim signoff/afe.toml BENCH --corner tt --samples 0`, and a block testbench with `python3 tools/runblock.py bench/blocks/NAME.spice --corner tt`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `spice/` | One hand-written subcircuit for each block |
| `rtl/` | The sequencer in SystemVerilog |
| `bench/` | ngspice testbenches of the limits, the board around the chip (`board.inc`, `mcu.inc`), and block testbenches in `bench/blocks/` |
| `tools/` | gm/ID tables, netlist conversion of the sequencer, measurements, the loop-gain bench and the demonstration |
| `signoff/` | The locked limits, the sign-off configuration and the open items |
| `doc/` | Design notes, the design review table and plots |
| `tests/` | Tests of the measurements and scripts; their inputs are in `tests/cases/` |
