// afe_sequencer wake-up timing

module afe_sequencer (
    input  logic clk,
    input  logic en,
    input  logic bgood,
    output logic preset,
    output logic fast,
    output logic mid,
    output logic settle,
    output logic ready
);

  // Cycles from the synchronised enable to each step
  localparam int unsigned FastAt = 3;
  localparam int unsigned MidAt = 9;
  localparam int unsigned SlowAt = 17;

  logic clear_n;
  logic [1:0] sync;
  logic [4:0] count, count_next;
  logic awake_q, fast_q, mid_q, slow_q;
  logic [3:0] phase;
  logic in_sequence, advance;

  // Clear every flop while en or bgood is low
  assign clear_n = en && bgood;

  // Synchronise the end of the clear
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  // Check that the phase flops match the count and that the count lies in the sequence
  assign phase = {awake_q, fast_q, mid_q, slow_q};
  assign in_sequence = count < 5'(FastAt) ? phase == 4'b0000
      : count < 5'(MidAt) ? phase == 4'b1100
      : count < 5'(SlowAt) ? phase == 4'b1010
      : count == 5'(SlowAt) && phase == 4'b1001;
  assign advance = sync == 2'b11 && in_sequence;

  // Count up to SlowAt and hold there. A state off the sequence loads zero, so that the sequence
  // restarts at preset.
  always_comb begin
    if (!advance) count_next = '0;
    else if (count == 5'(SlowAt)) count_next = count;
    else count_next = count + 5'd1;
  end

  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) count <= '0;
    else count <= count_next;
  end

  // Reload every phase flop from the count on each edge, so that none is sticky and no decode
  // glitch reaches the analog switches
  always_ff @(posedge clk or negedge clear_n) begin
    if (!clear_n) begin
      awake_q <= 1'b0;
      fast_q <= 1'b0;
      mid_q  <= 1'b0;
      slow_q <= 1'b0;
    end else begin
      awake_q <= advance && count >= 5'(FastAt - 1);
      fast_q <= advance && count >= 5'(FastAt - 1) && count < 5'(MidAt - 1);
      mid_q  <= advance && count >= 5'(MidAt - 1) && count < 5'(SlowAt - 1);
      slow_q <= advance && count >= 5'(SlowAt - 1);
    end
  end

  // Preset runs from en until the fast phase; settle keeps the reference filters bypassed until ready.
  // Each switch output follows one flop, because a decode of fast_q, mid_q and slow_q glitched preset
  // high for a few ns at the step into slow mode and shorted the servo capacitor to vref_srv.
  assign preset = en && !awake_q;
  assign fast = fast_q;
  assign mid = mid_q;
  assign settle = en && !slow_q;

  // Ready only in the end state. The clock receiver stops the clock while ready is high, so a false
  // ready would hold any other state for good. ready is one product of the clear and the flop
  // outputs, and before the step into slow mode the low slow_q holds it low on every edge. At that
  // step count[0] and slow_q rise and mid_q falls, so every term that changes turns true, and a clear
  // turns every changing term false. ready therefore rises once and falls once, with no pulse inside
  // a clock high phase, where the receiver would make a second rising edge of it. This needs the
  // netlist to build the product as a tree that reads each term once, which the sequencer bench
  // checks. Without clear_n among the terms, synthesis built ready from the next-state logic instead.
  // Its terms include awake_q, !fast_q and !mid_q, so it is never high with preset, fast or mid.
  assign ready = clear_n && sync == 2'b11 && count == 5'(SlowAt)
      && awake_q && !fast_q && !mid_q && slow_q;

endmodule
