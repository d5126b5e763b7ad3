module ready_tree(clk, en, ready);
  input clk;
  wire clk;
  input en;
  wire en;
  output ready;
  wire ready;
  wire _0_;
  wire _1_;
  wire [2:0] state;
  sky130_fd_sc_hd__nand2_1 _2_ (
    .A(state[0]),
    .B(state[1]),
    .Y(_0_)
  );
  sky130_fd_sc_hd__nor2b_1 _3_ (
    .A(_0_),
    .B_N(state[2]),
    .Y(_1_)
  );
  sky130_fd_sc_hd__and2_0 _4_ (
    .A(en),
    .B(_1_),
    .X(ready)
  );
  sky130_fd_sc_hd__dfrtp_1 _5_ (
    .CLK(clk),
    .D(_0_),
    .RESET_B(en),
    .Q(state[0])
  );
  sky130_fd_sc_hd__dfrtp_1 _6_ (
    .CLK(clk),
    .D(state[0]),
    .RESET_B(en),
    .Q(state[1])
  );
  sky130_fd_sc_hd__dfrtp_1 _7_ (
    .CLK(clk),
    .D(state[1]),
    .RESET_B(en),
    .Q(state[2])
  );
endmodule
