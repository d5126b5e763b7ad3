Design review of athmr-afe
==========================

The plan was reviewed against the specification before design work started, by reviewers who had no part in it. Each row is a failing case that was shown by hand, the fix that the design carries, and the check that covers it. The state says whether that check runs in CI now.

Rows R1 to R9 come from the first review of the plan. Row S1 comes from a second reading of the plan and the specification, in which no simulation was run; it was then checked by simulation of ``afe_bias`` (``bench/blocks/afe_bias_refs.spice``). Rows W1 to W6 come from a review of the first whole-circuit build, whose causes were checked by simulation before the repair. Row S2 is a failure that the repaired circuit met in its first whole-circuit runs and that no review had foreseen. Row X1 comes from the crossed-corner sweep (``make crossings``). Rows L1 onwards are failures met while the sequencer's verification, its flow and the model were built, which the plan had not foreseen. Row H1 is a case outside the project's benches, a power-up with en tied high, and rows B1 to B4 come from the review of the plan's repair of it. Rows T1 to T3, C1 and C2 come from the review of the plan's repair of the bias-good threshold and of the chip benches' sequencer, made by reading the plan, ngspice's co-simulation interface and the kit's cell netlist. Row D1 holds two cases outside the project's benches that the datasheet now states. Rows V2 to V7 come from a review of the signed-off design, which read the netlists, benches, model and documents against the specification and reran six short simulations on a copy.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 16 13

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - A wake run that ends at 50 us takes its final value too early. With a slow time constant of 0.4 to 0.55 ms the output moves by only 5 to 10 % of its error between 25 and 50 us, so a 300 mV residual passes a 20 mV row.
     - high
     - The clock and the CPU pulses stop at 60 us and the run goes on to 3 ms. The final value is the mean of the last 0.1 ms, and the error is the largest distance from it after 25 us.
     - ``wake`` and ``wake_mismatch``; ``tests/test_measure.py`` (50 mV residual reads 50 mV, settled reads under 1 mV, missing or garbled waveform fails)
     - covered; both rows are met
   * - R2
     - Without a reset of its own, the sequencer misses a drop of en that comes within two clock cycles of the clock stopping. Ready stays high, the next wake skips preset and fast, and a railed servo capacitor holds the output at a rail for milliseconds.
     - high
     - en low clears every flop asynchronously, the synchroniser included, and the state leaves reset only through the synchroniser.
     - ``logic_bench`` (en falling after the clock stops, a 0.3 us drop of en at 8 us) and ``logic_reset``
     - covered; ``tb/afe_sequencer_tb.sv`` runs both cases, and the reset test runs on the RTL and the synthesised netlist
   * - R3
     - With vc on a drain of a five-transistor OTA, vc cannot rise above about 0.44 V in slow mode at ff_hot, where one sign of the imbalance needs 0.56 V. The output walks off after the step-down.
     - high
     - Symmetrical OTA with a mirrored output, so vc covers 0.40 V ± 0.3 V in every mode.
     - Block testbench of the OTA current against vc in each mode (``bench/blocks/afe_servo_ota.spice``); ``wake`` with both imbalance signs
     - block testbench run at every corner; both imbalance signs run on the servo block testbench with stand-ins, while the wake rows run with one sign only
   * - R4
     - An lvt device with no gate drive leaks tens of pA to 1 nA per square at 85 °C, as much as the 1.1 nA slow tail. The slow corner rises above 1 kHz, and an lvt preset switch pulls vc by up to 22 mV.
     - high
     - Every device on vc or on the slow tail is standard-Vt, and the fast and mid tail copies sit behind series switches.
     - ``highpass`` and ``wake`` at ff_hot
     - covered
   * - R5
     - The noise budget had no 1/f terms. Small NMOS loads refer 3 to 34 nV/√Hz to the input at 100 kHz, and vref_srv adds about 2 nV/√Hz.
     - high
     - Input pair in weak inversion with at least 1000 µm² each, long loads with at least 3000 µm² and 0.3 V of overdrive, and RC filters on vref_srv and vref_brg that preset bypasses.
     - ``noise``
     - covered
   * - R6
     - With an nfet_01v8 second stage, afe_gain's first-stage drains sit 0 to 70 mV below their limit at ff_hot, and the loop gain collapses.
     - medium
     - nfet_01v8_lvt second stage.
     - ``gain`` and ``function`` at ff_hot; ``stability``
     - covered
   * - R7
     - A class-AB output stack needs about 1.69 V at ss_cold, more than 1.62 V, so the quiescent current and the output pole fall about 15 times.
     - medium
     - nfet_01v8_lvt output and class-AB control devices, for a stack of about 1.37 V.
     - ``stability`` and ``bandwidth`` at ss_cold
     - covered
   * - R8
     - The step-down budget left out Ac. 50 fC on 10 pF moves the output by 8 to 9 mV, and a 6 us mid phase does not settle a 16 to 22 us time constant.
     - medium
     - Under 30 fC for each step; the mid corner raised to 50 kHz and its phase lengthened to 8 us.
     - ``wake`` at every corner and under mismatch
     - covered; 8.2 to 11.3 fC into slow mode on the servo block testbench, and both wake rows are met
   * - R9
     - The simulation budget counted only the wake runs, at an unmeasured 3 minutes each.
     - medium
     - A budget for the whole CI pass, the CPU time of one wake run measured as soon as the circuit runs, CPU pulses with edges of a few ns, and no circuit fault aimed at the wake rows.
     - CPU time of a wake run and the CI time, in the design notes
     - recorded; a wake run takes 399 s of CPU time against the planned 240 s, and the CI pass in a fresh clone 67 minutes against the 30-minute aim
   * - S1
     - A beta-multiplier current turned into a voltage by the same resistor type is proportional to absolute temperature. vref_brg would move from 0.50 V at 27 °C to 0.39 V at -40 °C and 0.60 V at 85 °C, outside its 0.45 to 0.55 V window, and vref_srv would fall to 0.31 V, which runs the servo out of range near 7.6 mV of input offset.
     - high
     - afe_bias forms all four references from one node that adds a PNP emitter-base voltage, which falls with temperature, to the PTAT drop of a beta-multiplier copy on res_high_po, scaled by a res_high_po divider. Resistor ratios alone set the result.
     - ``startup``, whose bench fails at any corner where vref_brg or vcm2 leaves 0.45 to 0.55 V, or vref_srv or vcm1 leaves 0.34 to 0.46 V
     - covered
   * - W1
     - The slow tail did not run at the step into slow mode. Power-down held the OTA's node ps at vdd, and only the 1.1 nA slow current discharged its 0.7 pF, so ps reached its operating point near 400 us and the servo ran open loop after ready.
     - high
     - No bypass capacitor on a nanoampere node. One small mirror ps carries the mid and slow tails, with a 0.15 uA keeper during fast and mid, so ps moves only 0.17 V at the step. The divider's top node is held at vss during preset, which empties the inner nodes that the enable step charged.
     - ``bench/blocks/afe_servo_step.spice`` (tail current 5 us after the step as a share of its settled value, at tt, ss_cold and ff_hot, from both vc starts, with the CPU pulses on the rail); ``wake``
     - covered
   * - W2
     - The 0.46 pF bypass capacitor on pa sat on the sourcing path alone and sent about 90 fC onto the servo capacitor at the step into slow mode.
     - high
     - The capacitor is removed, and pa holds only two 2/2 gates.
     - Charge onto Cs at each step on ``bench/blocks/afe_servo_step.spice``, read 50 us after the step into slow mode
     - covered; 8.2 to 11.3 fC against 30 fC
   * - W3
     - Preset ended before the reference taps settled, and the 15 us filters carried the residue past the step into slow mode.
     - high
     - The sequencer's fifth output, settle, keeps both filter bypasses closed until ready; the preset switch on vc stays on preset.
     - ``wake`` from both servo starts at every corner; ``logic_bench``, whose model checks settle at every sampled time
     - covered
   * - W4
     - The LNA's gain is set mostly by 1/gm (about 187 ohm) rather than by its 25 ohm of degeneration, so it spreads further than the locked corners show, and crossings inside the specification's ranges fall outside 32.5 to 35.5 dB.
     - high
     - The LNA takes its reference from its own cascoded NMOS beta multiplier in weak inversion, whose current follows UT/R_B, holds within about 1% over the supply range and does not follow the PMOS threshold. The split between the resistor ratio and 1/gm is in the design notes.
     - ``make crossings``, which writes ``doc/crossings.csv``; ``gain`` at the locked corners
     - covered: 33.11 to 34.90 dB over the 24 crossings on the schematic, against 33.14 to 35.71 dB before
   * - W5
     - ``make demo`` on a fresh machine stopped on a missing Python package.
     - medium
     - ``make build`` installs ``requirements.txt`` before it runs anything, and ``make demo`` and ``make test`` both depend on it.
     - A fresh clone with an empty HOME running ``make demo``
     - covered
   * - W6
     - The CI pass took 67 minutes against a 30-minute aim, with step markers to 60 us, a 1 us maximum step for 3 ms and every node saved.
     - medium
     - A 100 ns marker only while the sequencer's clock runs (from enable to 24.5 us), a 5 us maximum step in the quiet tail, only the needed nodes saved, and the KLU solver in the transient benches.
     - The CPU time of each bench and the CI time, in the design notes
     - covered: the CI pass in a fresh clone took 30 minutes with both drawn blocks extracted, against 60 minutes with the 50 ns marker and the default solver
   * - S2
     - The sequencer decoded preset from three flops that change on the same clock edge. At the step into slow mode preset was high for a few ns, which shorted the charged servo capacitor to vref_srv and moved the output by 65 to 90 mV.
     - high
     - Preset follows one sticky flop, so every sequencer output is a single flop or en combined with one flop.
     - ``wake`` at every corner; ``logic_bench``, which compares every output with its model 10 ns after each clock edge
     - covered
   * - X1
     - At fs with low passives, 1.98 V and 85 °C, the main beta multiplier's reference current to afe_gain is 15.66 uA, over the 15.5 uA that the project's own block limit allows. The chain rows hold there.
     - low
     - None kept. Three attempts on the main core (longer PMOS, the pair's bodies on their sources, longer NMOS mirrors) are recorded in the design notes, and the closest left 15.54 uA. A cascode on the core's K side is the remaining fix, and needs a start-up path of its own.
     - ``make crossings`` (``afe_bias_refs``)
     - open, listed in ``signoff/pending`` with the three attempts
   * - L1
     - The microcontroller drives en with a 2 ns edge through 100 ohm, but the slow library (ss, -40 °C, 1.60 V) limits the input transition of the sequencer's first cells to 1.5 ns. With a 1.5 ns edge on en the routed sequencer already showed a slew violation at its input buffer.
     - low
     - en enters through ``afe_en_rx``, a Schmitt trigger and a taper of three inverters, whose edge at the sequencer is at most 0.26 ns (``bench/blocks/afe_en_rx.spice``). The flow times en and bias-good with 0.75 ns, which covers both.
     - ``flow_setup`` and ``flow_hold`` with the edge in ``flow/afe_sequencer.sdc``; the wake rows, which drive en with the 2 ns edge on transistors
     - covered
   * - H1
     - The rail ramps over 10 us with en tied to it. No flop of the sequencer is cleared, so they come up with ready, preset, fast and mid high at once, the clock receiver stops the clock because ready is high, and the output holds its preset value (+288 mV at tt, 244 mV from its final value) with ready asserted.
     - high
     - afe_bias has a bias-good output that clears the sequencer beside en, and the sequencer leaves any state that a clear did not reach, with ready only in its end state.
     - ``powerup_error`` and ``powerup_ready`` (``bench/ramp.spice``, a 10 us ramp with en tied to the rail and the clock running, at every corner; 100 us and 1 ms ramps in ``make powerup``); ``brownout_error`` and ``brownout_ready``; ``logic_bench`` and ``logic_reset``
     - covered for the 10 us ramp and the brown-out at the three corners, on the extracted sequencer. The restarts that runs showed were the simulator's flops flipping under long time steps (design notes, "Flops that flipped in the transient" and "Ramp without markers at ss_cold"), and the benches bound the step where a run showed it was needed. With the servo capacitor to vf the 1 ms ramp at ff_hot gives 5.99 mV (20.4 mV before), but ``make powerup`` has no finished run on this build, which stays open in ``signoff/pending``
   * - B1
     - A bias-good from the core current alone rises at 0.92 to 1.05 V, so on a 1 ms ramp the whole sequence runs before the chain works, and ready stands over a wrong output for milliseconds.
     - high
     - bias-good also needs a rail comparator against vbg, rising near 1.50 V and falling near 1.45 V, and a headroom lock below it. The comparator is switched off with en.
     - ``powerup_ready`` and ``powerup_error`` at every corner; the threshold rows of T1; ``sleep_current``
     - covered. The comparator against vbg reached 1.616 V at fs, low passives and 85 °C and 1.646 V in a mismatch sample, which T1 repairs
   * - B2
     - The sequence now starts from bias-good, so its delay adds to ready's. Beyond 1.0 us it pushes ready out of the 19 to 20.6 us window of the wake bench.
     - medium
     - bias-good charges its stretch node through a 0.45 uA copy for its first rise after en, about 0.3 us. With afe_bgood it rises 0.49 to 0.93 us after en at the three corners and in the mismatch samples (T3).
     - ``bgood_delay`` at every corner and ``bgood_delay_mismatch`` (10 samples); the wake bench's window
     - covered
   * - B3
     - With sticky phase flops, a state that a clear missed can hold preset, fast or mid for good, or reach ready without a sequence.
     - medium
     - The count saturates at its end value, every phase flop is reloaded from the count on each edge, a state off the sequence loads zero, and ready is one product of the clear and every flop, high only in the end state.
     - ``tb/afe_sequencer_states_tb.sv``, which deposits all 2,048 states of the flops with en and bias-good high and the clock running, in ``logic_bench``; ``ready_faults``, which checks that the netlist builds ready as one tree
     - covered
   * - B4
     - A dip that just reaches the threshold gives a clear pulse shorter than the flops' minimum width, which clears some flops and not others and rebuilds H1.
     - medium
     - Every fall of bias-good is stretched to at least 1 us by a 30 nA recharge of a 133 fF node into a Schmitt trigger, armed once bias-good has been high.
     - ``bench/blocks/afe_bgood.spice`` (dips of 10 ns, 100 ns, 0.5 us and 1 us to 150 mV below the falling threshold: the shortest low pulse is 4.1 us at tt and 6.6 us at ss_cold); ``brownout_error`` (5 us dip to 1.0 V); ``dip_hold_error`` and ``dip_hold_ready`` (5 us dip to 1.55 V, which must not clear the sequencer)
     - covered on afe_bgood. Dips to 10 and 50 mV below the falling threshold give no pulse at all, because the comparator does not decide within 1 us at that overdrive. A bench of the sequencer's cells with dips at the threshold was not run
   * - T1
     - bias-good's rising threshold followed vbg, the core's reference node: 1.616 V at fs with low passives at 85 °C, and 1.646 V in a mismatch sample at ff_hot. Such a part on a 1.62 V rail, less the 4 mV that the chain draws through the rail's 1 ohm, never leaves its clear and never wakes.
     - high
     - bias-good moves into ``afe_bgood`` with a rail detector of its own. Two PNP branches hang on a res_high_po divider of the rail, one into one PNP and one through 11 units into eight, so their currents are equal exactly when the rail equals a bandgap sum of VEB and ΔVBE terms whose weights are ratios of resistor units. A comparator with four 20/4 devices a side in a common centroid decides the sign. The thresholds are 1.521 to 1.525 V rising and 1.483 to 1.486 V falling at the three corners, 1.519 to 1.525 V and 1.480 to 1.485 V at the 24 crossings, and 1.506 to 1.543 V and 1.465 to 1.501 V in 20 samples at ff_hot and at ss_cold (schematic).
     - ``bgood_rise_threshold`` and ``bgood_fall_threshold`` at every corner, and their ``_mismatch`` rows with 20 fixed-seed samples at ff_hot and ss_cold (``bench/bgood_ramp.spice``, 0.1 V/ms through the thresholds); ``make crossings`` (``doc/crossings.csv``)
     - covered
   * - T2
     - A two-branch ΔVBE reference that rests with both branches off compares the divided rail with 0 V, so the rail reads as good and bias-good follows the core sense alone, which rises near 0.95 V.
     - medium
     - The two branches are fed from the rail through resistors, not from a current loop, so they have one operating point and need no start-up circuit. The rail condition is still ANDed with a sense of the 1x branch's emitter, with the core sense and with the headroom lock, so the comparator is never judged while its inputs carry no current.
     - ``startup``, with afe_bgood started from 0 V on both branches, the comparator's tail and the stretch node, which fails unless bias-good rises
     - covered
   * - T3
     - With bias-good in its own cell, nothing held its delay after en. A part whose bias-good rises late still puts ready inside the wake bench's window, while the slow tail then has less than 5 us before the wake row counts.
     - medium
     - The delay rows stay on afe_bgood, woken from power-down at 1.62 V through the rail's 1 ohm with the chain's 4 mA switched on with en. The new comparator takes 0.49 to 0.89 us at the three corners.
     - ``bgood_delay`` at every corner; ``bgood_delay_mismatch`` with 10 samples at tt and at ss_cold (0.63 to 0.93 us, 74 ns of margin at ss_cold)
     - covered
   * - C1
     - A sequencer co-simulated in Icarus starts cleared, so the ramp and brown-out benches would pass a sequencer whose clear comes from en alone, which is H1.
     - high
     - The ramp and brown-out benches keep the sequencer as transistors, extracted from its routed layout. The clear from en alone is kept as ``tests/faults/sequencer_clear_en_only.patch``.
     - A recorded run of the patch at tt (design notes, "Clear from en alone"): the 10 us ramp passes it, because the rail is up before the mid phase starts, while the 100 us ramp (615 mV) and the brown-out (ready high through the dip, 5.92 us below 1.37 V) fail it
     - covered by the brown-out rows. The patch is not a fault of the sign-off, and its runs were made on the build before afe_bgood, with the kit cells' bare netlist
   * - C2
     - The transistor sequencer had no junction areas or wiring, against the rule for schematics, and ngspice flipped its latches where nothing changed unless step markers bounded the step, which doubled every chip run.
     - medium
     - The sequencer is drawn by the flow, and every chip bench and ``make demo`` simulate it as extracted from its routed GDS, capacitance only (856 MOSFETs and 545 fF of wiring). Runs without markers on the extracted block still miscounted in the wake at tt (ready a cycle late) and in the brown-out at ff_hot after the dip, so the wake, read and power benches keep their 100 ns marker for as long as their clock runs and the brown-out keeps markers after the dip. The ramp runs without markers. The wake benches stop the clock four cycles after ready.
     - ``signoff/afe_sequencer.toml`` (DRC in Magic and KLayout, LVS with tap and fill cells, ``clock_to_preset``); the marker runs in the design notes ("Drawn sequencer")
     - covered
   * - V2
     - The wake rows ran one imbalance sign. With the other sign, vc settles near 0.13 V, close to the floor of the servo OTA's nanoampere mirror.
     - medium
     - None needed in the circuit.
     - ``wake_negative`` at ss_cold and ff_hot from both servo starts
     - covered
   * - V3
     - The benches called a 1 % imbalance 5 mV, but the bridge top is 0.465 V at ss_cold, which gives 4.64 mV.
     - low
     - The decks use 1.08 %, at least 5.02 mV at every corner.
     - ``wake``, ``read``, ``psrr``, ``ac``, ``noise``, ``loops`` decks
     - covered
   * - V4
     - The servo loop's stability was shown in slow mode only, while it crosses over 300 to 500 times higher in fast and mid mode.
     - low
     - ``bench/loops.toml`` breaks the servo loop in fast and mid mode too, with the mode inputs set through ``tools/loops.py``'s loop parameters.
     - ``stability`` (``servo_fast`` and ``servo_mid`` at every corner)
     - covered
   * - V5
     - A dead start-up read as 0 us, the startup bench probed only the LNA's reference, and a one-sample tail made the wake figure nan with exit 0. A model test skipped itself without ngspice.
     - medium
     - The settle figure needs each signal to enter its band after enable and end above a floor, the startup bench probes all seven reference currents and prints the slowest, the wake figure fails on fewer than two tail points or a non-finite value, and no test skips.
     - ``tests/test_measure.py``, ``tests/test_model.py``; ``startup``
     - covered
   * - V6
     - ``.ci/run`` installed only make, patch and git were neither installed nor checked, pip installed into whichever Python came first, and machine paths stood in committed files.
     - medium
     - ``.ci/run`` installs every Debian package that it calls and checks the chip tools, the Makefile installs the Python packages into ``build/venv`` and puts it first on PATH for every recipe and every script that signoff runs, and a missing PDK_ROOT or FLOW_HOME stops with an error.
     - ``.ci/run`` in a fresh clone with an empty HOME; ``make deps`` with Debian's own Python, which refuses pip
     - covered
   * - V7
     - The step into slow mode was quoted as 1.7 mV beside a plot that shows about 2.2 mV, tables named no run, ``doc/crossings.csv`` could mix passes, and no target wrote ``doc/plots/gmid.png``.
     - low
     - Every figure names its source and run, ``doc/crossings.csv`` carries the commit and date of the pass of each row, ``make gmid-plot`` writes the gm/ID plot, and the plot scripts name themselves in their titles.
     - reading of the documents
     - covered for the files that the last passes wrote; the crossed-corner table predates the pass columns and reads ``unrecorded`` until ``make crossings`` runs again
   * - L2
     - The model fits each noise source as a white level with a 1/f corner, which cannot follow the references' noise through their RC filters. Its input-referred noise at 100 kHz reads 0.4 to 0.5 nV/√Hz above .noise, and its spectrum strays by up to 1.6 dB near 3 kHz.
     - low
     - None. The error lies on the pessimistic side at 100 kHz, and the model bench prints it as ``model_noise_fit_error_db``.
     - ``model`` at every corner
     - accepted
   * - D1
     - On a fast power-up, bias-good's comparator start arms its stretch, which delays ready; the buffer oscillates without its 5 pF.
     - medium
     - None in the circuit; the datasheet states both.
     - reading of the datasheet
     - accepted; no row reads either case
