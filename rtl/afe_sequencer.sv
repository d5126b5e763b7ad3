// afe_sequencer wake-up timing

module afe_sequencer (
    input  logic clk,
    input  logic en,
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

  logic [1:0] sync;
  logic [4:0] count;
  logic awake_q, fast_q, mid_q, slow_q;

  // Synchronise en; en low clears every flop at once
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else sync <= {sync[0], 1'b1};
  end

  // Count cycles after the synchroniser, then hold without the clock
  always_ff @(posedge clk or negedge en) begin
    if (!en) count <= '0;
    else if (sync[1] && !slow_q) count <= count + 5'd1;
  end

  // Register each phase so that no decode glitch reaches the analog switches
  always_ff @(posedge clk or negedge en) begin
    if (!en) begin
      awake_q <= 1'b0;
      fast_q <= 1'b0;
      mid_q  <= 1'b0;
      slow_q <= 1'b0;
    end else if (sync[1]) begin
      awake_q <= awake_q || (count >= 5'(FastAt - 1));
      fast_q <= (count >= 5'(FastAt - 1)) && (count < 5'(MidAt - 1));
      mid_q  <= (count >= 5'(MidAt - 1)) && (count < 5'(SlowAt - 1));
      slow_q <= slow_q || (count >= 5'(SlowAt - 1));
    end
  end

  // Preset runs from en until the fast phase; settle keeps the reference filters bypassed until ready.
  // Each output follows one flop, because a decode of fast_q, mid_q and slow_q glitched preset high
  // for a few ns at the step into slow mode and shorted the servo capacitor to vref_srv.
  assign preset = en && !awake_q;
  assign fast = fast_q;
  assign mid = mid_q;
  assign settle = en && !slow_q;
  assign ready = slow_q;

endmodule
