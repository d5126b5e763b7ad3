// afe_sequencer self-checking testbench

`timescale 1ns / 1ps

module afe_sequencer_tb #(
    parameter int MaxCycles = 50000
);

  localparam int HalfPeriod = 500;
  localparam int Settle = 10;

  // Keep en and bgood changes this far from every clock edge. A change on a rising edge races the
  // synchroniser, and neither the flops nor the model can say which cycle it falls in.
  localparam int Guard = 50;

  // Rising edges after en at which each phase starts
  localparam int PresetEdge = 2;
  localparam int FastEdge = 5;
  localparam int MidEdge = 11;
  localparam int SlowEdge = 19;

  localparam longint MaxTime = 200_000_000;
  localparam int RandomEvents = 600;
  localparam int Seed = 8191;

  // Shortest low time of bgood, after the stretch in afe_bias
  localparam int BgoodDrop = 1000;

  logic clk;
  logic en;
  logic bgood;
  wire preset, fast, mid, settle, ready;

  afe_sequencer dut (
      .clk(clk),
      .en(en),
      .bgood(bgood),
      .preset(preset),
      .fast(fast),
      .mid(mid),
      .settle(settle),
      .ready(ready)
  );

  // Reference model, cleared while en or bgood is low
  int edges = 0;
  int wakes = 0;
  wire clear_n = en && bgood;

  always @(posedge clk or negedge clear_n) begin
    if (!clear_n) edges <= 0;
    else if (edges < SlowEdge) begin
      edges <= edges + 1;
      if (edges + 1 == SlowEdge) wakes++;
    end
  end

  wire expect_preset = en && edges < FastEdge;
  wire expect_fast = edges >= FastEdge && edges < MidEdge;
  wire expect_mid = edges >= MidEdge && edges < SlowEdge;
  wire expect_settle = en && edges < SlowEdge;
  wire expect_ready = edges >= SlowEdge;

  function automatic int phase_index();
    if (edges < PresetEdge) return 0;
    if (edges < FastEdge) return 1;
    if (edges < MidEdge) return 2;
    if (edges < SlowEdge) return 3;
    return 4;
  endfunction

  // Comparison
  string case_name = "";
  int checks = 0;
  int failures = 0;

  task automatic report(input string text);
    failures++;
    $display("FAIL %0d ns %s: %s", $time, case_name, text);
  endtask

  task automatic compare(input string signal, input logic actual, input logic expected, input string moment);
    if (actual !== expected || !(expected === 1'b0 || expected === 1'b1))
      report($sformatf("%s expected %b got %b %s", signal, expected, actual, moment));
  endtask

  task automatic check(input string moment);
    checks++;
    compare("preset", preset, expect_preset, moment);
    compare("fast", fast, expect_fast, moment);
    compare("mid", mid, expect_mid, moment);
    compare("settle", settle, expect_settle, moment);
    compare("ready", ready, expect_ready, moment);
  endtask

  // Clock, stopped low between runs
  logic clock_on = 1'b0;
  logic clock_busy = 1'b0;
  longint period_start = 0;
  longint last_edge = 0;
  int cycles = 0;

  initial clk = 1'b0;

  always begin
    wait (clock_on);
    clock_busy = 1'b1;
    while (clock_on) begin
      period_start = $time;
      #(Settle) check("after fall");
      #(HalfPeriod - 2 * Settle) check("before rise");
      #(Settle) clk = 1'b1;
      last_edge = $time;
      cycles++;
      if (cycles > MaxCycles) begin
        $display("stopped after %0d clock cycles", cycles);
        $fatal(1, "cycle limit");
      end
      #(Settle) check("after rise");
      #(HalfPeriod - 2 * Settle) check("before fall");
      #(Settle) clk = 1'b0;
      last_edge = $time;
    end
    clock_busy = 1'b0;
  end

  initial begin
    #(MaxTime);
    $display("stopped at %0d ns", $time);
    $fatal(1, "time limit");
  end

  // Stimulus steps
  function automatic bit clear_of_edges();
    longint phase;
    if ($time - last_edge < Guard) return 1'b0;
    if (!clock_busy) return 1'b1;
    phase = $time - period_start;
    if (phase > HalfPeriod - Guard && phase < HalfPeriod + Guard) return 1'b0;
    return phase < 2 * HalfPeriod - Guard;
  endfunction

  task automatic set_en(input logic value);
    while (!clear_of_edges()) #1;
    check(value ? "before en rise" : "before en fall");
    en = value;
    #(Settle) check(value ? "after en rise" : "after en fall");
  endtask

  task automatic set_bgood(input logic value);
    while (!clear_of_edges()) #1;
    check(value ? "before bgood rise" : "before bgood fall");
    bgood = value;
    #(Settle) check(value ? "after bgood rise" : "after bgood fall");
  endtask

  task automatic drop_bgood();
    set_bgood(1'b0);
    #(BgoodDrop - Settle);
    set_bgood(1'b1);
  endtask

  task automatic start_clock();
    clock_on = 1'b1;
  endtask

  task automatic stop_clock();
    clock_on = 1'b0;
    wait (!clock_busy);
    #(Guard);
  endtask

  task automatic hold(input longint duration);
    repeat (duration / 1000) begin
      #1000;
      if (!clock_busy && clear_of_edges()) check("hold");
    end
    #(duration % 1000);
  endtask

  task automatic after_edges(input int count, input int offset);
    repeat (count) @(posedge clk);
    #(offset);
  endtask

  // Case bookkeeping
  int case_checks;
  int case_failures;
  int case_wakes;

  task automatic begin_case(input string name);
    case_name = name;
    case_checks = checks;
    case_failures = failures;
    case_wakes = wakes;
  endtask

  task automatic end_case(input int expected_wakes);
    int seen;
    seen = wakes - case_wakes;
    if (expected_wakes >= 0 && seen != expected_wakes)
      report($sformatf("model reached ready %0d times, expected %0d", seen, expected_wakes));
    if (expected_wakes >= 0)
      $display("case %s: %0d failures in %0d checks, %0d of %0d expected wakes", case_name,
               failures - case_failures, checks - case_checks, seen, expected_wakes);
    else
      $display("case %s: %0d failures in %0d checks, %0d wakes", case_name,
               failures - case_failures, checks - case_checks, seen);
  endtask

  // Cases
  task automatic power_up_en_high();
    begin_case("power_up_en_high");

    // Power up with en tied to the rail and the clock running. The inputs are unknown until the
    // supply is there, and bgood stays low until the rail passes its threshold. The RTL's clear acts
    // on the edge that follows, where the flops' clear in silicon acts on its level.
    en = 1'bx;
    bgood = 1'bx;
    #100;
    en = 1'b1;
    bgood = 1'b0;
    #(Settle);
    check("after power-up");
    start_clock();
    after_edges(2, 300);
    set_bgood(1'b1);
    after_edges(25, 300);

    // Sleep, with bgood falling after en since en gates the rail comparator
    set_en(1'b0);
    set_bgood(1'b0);
    after_edges(2, 300);
    stop_clock();

    // Leave bgood high for the cases that drive en alone
    set_bgood(1'b1);
    end_case(1);
  endtask

  task automatic normal_wake();
    begin_case("normal_wake");
    start_clock();
    after_edges(3, 300);
    set_en(1'b1);
    after_edges(30, 300);
    hold(200_000);
    stop_clock();
    hold(100_000);
    start_clock();
    after_edges(5, 700);
    set_en(1'b0);
    after_edges(5, 0);
    stop_clock();
    end_case(1);
  endtask

  task automatic en_fall_clock_stopped();
    begin_case("en_fall_clock_stopped");

    // Wake with the clock stopped, then fall asleep the same way
    set_en(1'b1);
    hold(5_000);
    start_clock();
    after_edges(25, 300);
    stop_clock();
    hold(10_000);
    set_en(1'b0);
    hold(10_000);
    set_en(1'b1);
    hold(5_000);
    start_clock();
    after_edges(25, 700);

    // Drop en and stop the clock one cycle later
    set_en(1'b0);
    after_edges(1, 300);
    stop_clock();
    hold(20_000);
    set_en(1'b1);
    hold(3_000);
    start_clock();
    after_edges(25, 300);

    // Stop the clock in the fast phase, then drop en
    set_en(1'b0);
    after_edges(2, 300);
    set_en(1'b1);
    after_edges(7, 300);
    stop_clock();
    hold(4_000);
    set_en(1'b0);
    hold(4_000);
    set_en(1'b1);
    start_clock();
    after_edges(25, 300);

    set_en(1'b0);
    stop_clock();
    end_case(4);
  endtask

  task automatic short_drop();
    longint rise;
    begin_case("short_drop");
    start_clock();

    // Drop en for 0.3 us at 8 us, in the fast phase
    after_edges(2, 300);
    set_en(1'b1);
    rise = $time - Settle;
    #(rise + 8000 - $time);
    set_en(1'b0);
    #(rise + 8300 - $time);
    set_en(1'b1);
    after_edges(25, 300);
    set_en(1'b0);

    // Drop en for 0.3 us across a rising edge in the mid phase
    after_edges(2, 300);
    set_en(1'b1);
    after_edges(13, 850);
    set_en(1'b0);
    #(300 - Settle);
    set_en(1'b1);
    after_edges(25, 300);

    // Drop en for 0.3 us after ready
    set_en(1'b0);
    #(300 - Settle);
    set_en(1'b1);
    after_edges(25, 300);

    set_en(1'b0);
    stop_clock();
    end_case(3);
  endtask

  task automatic toggle_each_phase();
    int edges_before_drop[5] = '{1, 3, 7, 14, 22};
    begin_case("toggle_each_phase");

    // Drop en in each phase with the clock running
    start_clock();
    after_edges(2, 300);
    for (int phase = 0; phase < 5; phase++) begin
      set_en(1'b1);
      after_edges(edges_before_drop[phase], phase % 2 ? 700 : 300);
      set_en(1'b0);
      #1400;
    end

    // Stop the clock in each phase, drop en and wake again before the clock returns
    for (int phase = 0; phase < 5; phase++) begin
      set_en(1'b1);
      after_edges(edges_before_drop[phase], phase % 2 ? 300 : 700);
      stop_clock();
      hold(2_000);
      set_en(1'b0);
      hold(2_000);
      set_en(1'b1);
      hold(2_000);
      set_en(1'b0);
      start_clock();
      after_edges(1, 300);
    end

    // Finish with a full wake
    set_en(1'b1);
    after_edges(25, 300);
    set_en(1'b0);
    stop_clock();
    end_case(3);
  endtask

  task automatic long_sleep();
    begin_case("long_sleep");

    // Sleep with the clock stopped, then wake before the clock returns
    hold(10_000_000);
    set_en(1'b1);
    hold(50_000);
    start_clock();
    after_edges(25, 300);
    stop_clock();
    hold(1_000_000);
    set_en(1'b0);

    // Sleep with the clock running
    hold(10_000);
    start_clock();
    hold(2_000_000);
    after_edges(1, 300);
    set_en(1'b1);
    after_edges(25, 300);
    set_en(1'b0);
    stop_clock();
    end_case(2);
  endtask

  task automatic bgood_after_en();
    int delays[7] = '{200, 400, 600, 730, 800, 1000, 1200};
    begin_case("bgood_after_en");

    // Raise bgood 0.2 to 1.2 us after en, as the bias core and the rail comparator start
    set_bgood(1'b0);
    start_clock();
    after_edges(2, 300);
    foreach (delays[index]) begin
      set_en(1'b1);
      #(delays[index] - Settle);
      set_bgood(1'b1);
      after_edges(25, 300);
      set_en(1'b0);
      set_bgood(1'b0);
      after_edges(2, 700);
    end

    // Raise bgood after en with the clock stopped
    stop_clock();
    set_en(1'b1);
    hold(600);
    set_bgood(1'b1);
    hold(3_000);
    start_clock();
    after_edges(25, 300);
    set_en(1'b0);
    stop_clock();

    // Leave bgood high for the cases that drive en alone
    set_bgood(1'b1);
    end_case(8);
  endtask

  task automatic bgood_drop_each_phase();
    int edges_before_drop[5] = '{1, 3, 7, 14, 22};
    begin_case("bgood_drop_each_phase");

    // Drop bgood for 1 us in each phase with the clock running
    start_clock();
    after_edges(2, 300);
    for (int phase = 0; phase < 5; phase++) begin
      set_en(1'b1);
      after_edges(edges_before_drop[phase], phase % 2 ? 700 : 300);
      drop_bgood();
      after_edges(25, 300);
      set_en(1'b0);
      #1400;
    end

    // Stop the clock in each phase, drop bgood for 1 us and restart the clock
    for (int phase = 0; phase < 5; phase++) begin
      set_en(1'b1);
      after_edges(edges_before_drop[phase], phase % 2 ? 300 : 700);
      stop_clock();
      hold(2_000);
      drop_bgood();
      hold(2_000);
      start_clock();
      after_edges(25, 300);
      set_en(1'b0);
      after_edges(1, 300);
    end
    stop_clock();
    end_case(12);
  endtask

  task automatic bgood_drop_at_ready();
    begin_case("bgood_drop_at_ready");

    // Drop bgood while ready holds and the clock receiver has stopped the clock
    start_clock();
    after_edges(2, 300);
    set_en(1'b1);
    after_edges(25, 300);
    stop_clock();
    hold(5_000);
    drop_bgood();
    hold(5_000);
    start_clock();
    after_edges(25, 700);

    // Drop bgood after ready with the clock running, and across a rising edge
    drop_bgood();
    after_edges(25, 300);
    after_edges(1, 850);
    drop_bgood();
    after_edges(25, 300);

    // Drop bgood while ready holds and raise it only after en has fallen and risen
    stop_clock();
    set_bgood(1'b0);
    hold(1_000);
    set_en(1'b0);
    hold(1_000);
    set_en(1'b1);
    hold(1_000);
    set_bgood(1'b1);
    hold(1_000);
    start_clock();
    after_edges(25, 300);
    set_en(1'b0);
    stop_clock();
    end_case(5);
  endtask

  integer random_seed = Seed;

  function automatic int draw(input int range);
    return $unsigned($random(random_seed)) % range;
  endfunction

  task automatic random_run();
    int falls[5] = '{0, 0, 0, 0, 0};
    int drops[5] = '{0, 0, 0, 0, 0};
    string phase_names[5] = '{"sync", "preset", "fast", "mid", "ready"};
    int clock_stops = 0;
    int choice;
    longint delay;
    begin_case("random");

    for (int index = 0; index < RandomEvents; index++) begin
      choice = draw(20);
      if (choice == 0) delay = 100 + draw(200_000);
      else if (choice < 8) delay = 100 + draw(2_000);
      else delay = 100 + draw(25_000);
      hold(delay);

      choice = draw(12);
      if (choice < 5) begin
        if (en) falls[phase_index()]++;
        set_en(!en);
      end else if (choice < 7) begin
        if (en) falls[phase_index()]++;
        set_en(!en);
        #(100 + draw(900));
        set_en(!en);
      end else if (choice < 9) begin
        if (en) drops[phase_index()]++;
        set_bgood(1'b0);
        #(BgoodDrop + draw(2_000));
        set_bgood(1'b1);
      end else if (clock_on) begin
        stop_clock();
        clock_stops++;
      end else begin
        start_clock();
      end
    end

    // Hold the run to its coverage, so that a changed seed or limit cannot hollow it out
    for (int phase = 0; phase < 5; phase++) begin
      if (falls[phase] == 0) report($sformatf("en never fell in the %s phase", phase_names[phase]));
      if (drops[phase] == 0) report($sformatf("bgood never fell in the %s phase", phase_names[phase]));
    end
    if (clock_stops == 0) report("the clock never stopped");
    if (wakes == case_wakes) report("no wake reached ready");

    set_en(1'b0);
    stop_clock();
    $display("coverage random: en fell %0d times in sync, %0d in preset, %0d in fast, %0d in mid, %0d after ready, and the clock stopped %0d times",
             falls[0], falls[1], falls[2], falls[3], falls[4], clock_stops);
    $display("coverage random: bgood fell %0d times in sync, %0d in preset, %0d in fast, %0d in mid, %0d after ready",
             drops[0], drops[1], drops[2], drops[3], drops[4]);
    end_case(-1);
  endtask

  // Cases in turn
  initial begin
    power_up_en_high();
    normal_wake();
    en_fall_clock_stopped();
    short_drop();
    toggle_each_phase();
    long_sleep();
    bgood_after_en();
    bgood_drop_each_phase();
    bgood_drop_at_ready();
    random_run();

    $display("summary: %0d failures in %0d checks", failures, checks);
    $finish(0);
  end

endmodule
