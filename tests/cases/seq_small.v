module small(clk, en, q, qn);
  input clk;
  wire clk;
  input en;
  wire en;
  output q;
  wire q;
  output qn;
  wire qn;
  wire _0_;
  wire state;
  sky130_fd_sc_hd__clkinv_1 _1_ (
    .A(state),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .RESET_B(en),
    .Q(state)
  );
  assign q = state;
  assign qn = _0_;
endmodule
