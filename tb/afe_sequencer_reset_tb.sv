// afe_sequencer power-up reset test

`timescale 1ns / 1ps

module afe_sequencer_power_up #(
    parameter int Variant = 0
) (
    output int samples,
    output int unknown,
    output bit reached_ready,
    output bit done
);

  localparam int HalfPeriod = 500;
  localparam int Ramp = 200;
  localparam int MaxCycles = 200;

  // Rise of bgood after en, as the bias core and the rail comparator start
  localparam int BgoodDelay = 600;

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

  function automatic string name();
    case (Variant)
      0: return "clock_stopped_low";
      1: return "clock_stopped_high";
      2: return "clock_running";
      3: return "clock_running_early_enable";
      4: return "en_high_clock_running";
      default: return "en_high_clock_stopped";
    endcase
  endfunction

  // Clock, free-running or stopped at a level
  bit clock_on = 1'b0;
  int cycles = 0;

  always begin
    wait (clock_on);
    #(HalfPeriod) clk = ~clk;
    if (clk) cycles++;
    if (cycles > MaxCycles) begin
      $display("run %s stopped after %0d clock cycles", name(), cycles);
      $fatal(1, "cycle limit");
    end
  end

  // Test each output bit alone, because Icarus 13.0 gives $isunknown of a concatenation as 1
  // whatever its bits are
  function automatic bit known(input logic value);
    return value === 1'b0 || value === 1'b1;
  endfunction

  // Count unknown outputs every 10 ns from the end of the supply ramp. Samples sit 5 ns off the
  // 10 ns grid of every input change, so that none races an edge.
  bit counting = 1'b0;
  int edges_at_enable = 0;
  int ready_edges = -1;

  initial begin
    samples = 0;
    unknown = 0;
    reached_ready = 1'b0;
    done = 1'b0;
    #5;
    forever begin
      if (counting) begin
        samples++;
        if (!(known(preset) && known(fast) && known(mid) && known(settle) && known(ready))) begin
          unknown++;
          $display("UNKNOWN %0d ns %s: preset %b fast %b mid %b settle %b ready %b", $time, name(),
                   preset, fast, mid, settle, ready);
        end
      end
      #10;
    end
  end

  always @(posedge ready) begin
    if (!reached_ready) ready_edges = cycles - edges_at_enable;
    reached_ready = 1'b1;
  end

  // Count edges from the end of the clear
  task automatic end_clear();
    bgood = 1'b1;
    edges_at_enable = cycles;
  endtask

  task automatic enable();
    en = 1'b1;
    #(BgoodDelay) end_clear();
  endtask

  // Power up, wake, hold and sleep. The inputs are unknown while the supply ramps, except en where
  // it is tied to the rail, and en and bgood then go low. The RTL's clear acts on that edge, where
  // the flops' clear in silicon acts on its level.
  initial begin
    clk = 1'bx;
    en = Variant >= 4 ? 1'b1 : 1'bx;
    bgood = 1'bx;
    #(Ramp);

    // Supply up, with bgood low and en low unless tied high
    clk = Variant == 1;
    clock_on = Variant >= 2 && Variant <= 4;
    if (Variant < 4) en = 1'b0;
    bgood = 1'b0;
    counting = 1'b1;

    case (Variant)
      0, 1: begin
        #5000 enable();
        #3000 clock_on = 1'b1;
      end
      2: #5630 enable();
      3: #30 enable();
      4: #2630 end_clear();
      default: begin
        #4000 end_clear();
        #3000 clock_on = 1'b1;
      end
    endcase

    // Sleep and wake again, or drop bgood for a brown-out where en is tied high
    #25_000 clock_on = 1'b0;
    #20_000 bgood = 1'b0;
    if (Variant < 4) en = 1'b0;
    #5_000;
    if (Variant < 4) enable();
    else end_clear();
    #2_000 clock_on = 1'b1;
    #25_000 clock_on = 1'b0;
    #10_000;

    counting = 1'b0;
    if (reached_ready)
      $display("run %s: %0d unknown in %0d samples, ready after %0d clock edges", name(), unknown, samples,
               ready_edges);
    else $display("run %s: %0d unknown in %0d samples, ready never rose", name(), unknown, samples);
    done = 1'b1;
  end

endmodule

module afe_sequencer_reset_tb;

  localparam int Runs = 6;

  int samples[Runs];
  int unknown[Runs];
  wire [Runs-1:0] reached_ready;
  wire [Runs-1:0] done;

  for (genvar run = 0; run < Runs; run++) begin : power_up
    afe_sequencer_power_up #(
        .Variant(run)
    ) bench (
        .samples(samples[run]),
        .unknown(unknown[run]),
        .reached_ready(reached_ready[run]),
        .done(done[run])
    );
  end

  initial begin
    int total_samples;
    int total_unknown;
    int ready_count;
    #1;
    wait (&done);
    total_samples = 0;
    total_unknown = 0;
    ready_count = 0;
    for (int run = 0; run < Runs; run++) begin
      total_samples += samples[run];
      total_unknown += unknown[run];
      ready_count += reached_ready[run];
    end
    $display("summary: %0d unknown in %0d samples, %0d of %0d runs reached ready", total_unknown, total_samples,
             ready_count, Runs);
    $finish(0);
  end

endmodule
