// afe_sequencer recovery from every flop state

`timescale 1ns / 1ps

module afe_sequencer_states_tb;

  localparam int HalfPeriod = 500;
  localparam int Settle = 10;

  // Rising edges after the end of a clear at which each phase starts
  localparam int PresetEdge = 2;
  localparam int FastEdge = 5;
  localparam int MidEdge = 11;
  localparam int SlowEdge = 19;

  // The count runs from the edge after the synchroniser and stops at the end state
  localparam int EndCount = SlowEdge - PresetEdge;

  // Every state must reach the end within this many clock edges, and then hold with the clock stopped
  localparam int MaxEdges = SlowEdge;
  localparam int HeldEdges = 3;

  localparam int States = 1 << 11;
  localparam longint MaxTime = 200_000_000;

  logic clk = 1'b0;
  logic en = 1'b1;
  logic bgood = 1'b1;
  wire clk_rx;
  wire preset, fast, mid, settle, ready;

  // Clock receiver, which holds the clock low while ready is high
  assign clk_rx = clk && !ready;

  afe_sequencer dut (
      .clk(clk_rx),
      .en(en),
      .bgood(bgood),
      .preset(preset),
      .fast(fast),
      .mid(mid),
      .settle(settle),
      .ready(ready)
  );

  initial begin
    #(MaxTime);
    $display("stopped at %0d ns", $time);
    $fatal(1, "time limit");
  end

  // Flops of the sequence after each rising edge from the end of a clear
  function automatic logic [10:0] step_state(input int index);
    logic [1:0] sync;
    logic [4:0] count;
    logic [3:0] phase;
    sync = index >= PresetEdge ? 2'b11 : index == 1 ? 2'b01 : 2'b00;
    count = 5'(index <= PresetEdge ? 0 : index - PresetEdge < EndCount ? index - PresetEdge : EndCount);
    phase = {1'(index >= FastEdge), 1'(index >= FastEdge && index < MidEdge),
             1'(index >= MidEdge && index < SlowEdge), 1'(index >= SlowEdge)};
    return {phase, count, sync};
  endfunction

  // Place of a state in the sequence, or -1 where the sequence never passes
  function automatic int step_of(input logic [10:0] state);
    for (int index = 0; index <= SlowEdge; index++) if (state === step_state(index)) return index;
    return -1;
  endfunction

  function automatic logic [10:0] flops();
    return {dut.awake_q, dut.fast_q, dut.mid_q, dut.slow_q, dut.count, dut.sync};
  endfunction

  function automatic string describe(input logic [10:0] state);
    return $sformatf("sync %b count %b phase %b", state[1:0], state[6:2], state[10:7]);
  endfunction

  // Outputs of the phase table, in the order preset fast mid settle ready
  function automatic logic [4:0] table_outputs(input int index);
    return {1'(index < FastEdge), 1'(index >= FastEdge && index < MidEdge), 1'(index >= MidEdge && index < SlowEdge),
            1'(index < SlowEdge), 1'(index >= SlowEdge)};
  endfunction

  // Test each output bit alone, because Icarus 13.0 gives $isunknown of a concatenation as 1
  // whatever its bits are
  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  int checks = 0;

  // First fault of the outputs in a state at the given step, or an empty string
  function automatic string output_fault(input int index);
    logic [4:0] actual;
    checks++;
    actual = {preset, fast, mid, settle, ready};
    if (!(known(preset) && known(fast) && known(mid) && known(settle) && known(ready)))
      return $sformatf("unknown output, preset fast mid settle ready %b", actual);
    if (ready && (preset || fast || mid)) return $sformatf("ready high with preset fast mid %b", actual[4:2]);
    if (ready && index != SlowEdge) return "ready high in a state that is not the end state";
    if (index >= 0 && actual !== table_outputs(index))
      return $sformatf("preset fast mid settle ready %b, expected %b", actual, table_outputs(index));
    return "";
  endfunction

  // Run one state

  int failures[2] = '{0, 0};
  int tried[2] = '{0, 0};
  int longest[2] = '{0, 0};
  string group_names[2] = '{"in_sequence", "off_sequence"};

  task automatic try_state(input logic [10:0] state);
    int start, expected, now, reached, group;
    string fault, moment;
    start = step_of(state);
    group = start >= 0 ? 0 : 1;
    tried[group]++;
    fault = "";
    reached = -1;

    // Deposit the state with the clock low
    dut.sync = state[1:0];
    dut.count = state[6:2];
    dut.slow_q = state[7];
    dut.mid_q = state[8];
    dut.fast_q = state[9];
    dut.awake_q = state[10];
    #(Settle);
    if (flops() !== state) fault = $sformatf("deposit did not hold, the flops read %s", describe(flops()));
    if (fault == "") begin
      fault = output_fault(start);
      moment = "after the deposit";
    end
    if (fault == "" && start == SlowEdge) reached = 0;
    expected = start;

    // Clock it, and follow its place in the sequence
    for (int edge_index = 1; edge_index <= MaxEdges + HeldEdges && fault == ""; edge_index++) begin
      #(HalfPeriod - 2 * Settle);
      moment = $sformatf("before edge %0d", edge_index);
      fault = output_fault(step_of(flops()));
      if (fault != "") break;
      #(Settle) clk = 1'b1;
      #(Settle);
      moment = $sformatf("after edge %0d", edge_index);
      now = step_of(flops());
      if (expected >= 0) expected = expected < SlowEdge ? expected + 1 : SlowEdge;
      if (expected < 0 && (now < 0 || now > PresetEdge))
        fault = $sformatf("did not restart at preset, the flops read %s", describe(flops()));
      else if (expected >= 0 && now != expected)
        fault = $sformatf("left the sequence at step %0d, the flops read %s", expected, describe(flops()));
      else fault = output_fault(now);
      expected = now;
      if (fault == "" && now == SlowEdge && reached < 0) reached = edge_index;
      #(HalfPeriod - 2 * Settle) clk = 1'b0;
      #(Settle);
    end
    if (fault == "" && reached < 0) begin
      fault = $sformatf("no end state within %0d edges", MaxEdges);
      moment = "at the end";
    end
    if (fault == "" && reached > longest[group]) longest[group] = reached;

    // Clear between states, as en would
    #(Settle) bgood = 1'b0;
    #(Settle) bgood = 1'b1;
    #(HalfPeriod);

    if (fault != "") begin
      failures[group]++;
      $display("FAIL state %s %s: %s", describe(state), moment, fault);
    end
  endtask

  initial begin
    int total;
    for (int code = 0; code < States; code++) try_state(11'(code));
    for (int group = 0; group < 2; group++)
      $display("start %s: %0d failures in %0d states, longest %0d edges", group_names[group], failures[group],
               tried[group], longest[group]);
    total = tried[0] + tried[1];
    $display("summary: %0d failures in %0d states, %0d checks", failures[0] + failures[1], total, checks);
    $finish(0);
  end

endmodule
