module routed (q,
    clk,
    en);
 output q;
 input clk;
 input en;

 wire net1;
 wire \state[0] ;

 sky130_fd_sc_hd__fill_2 FILLER_0_0 ();
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
 sky130_fd_sc_hd__conb_1 \state[0]$_DFF_PN0__1  (.HI(net1));
 sky130_fd_sc_hd__dfrtp_1 \state[0]$_DFF_PN0_  (.D(net1),
    .Q(\state[0] ),
    .RESET_B(en),
    .CLK(clk));
 sky130_fd_sc_hd__buf_4 output1 (.A(\state[0] ),
    .X(q));
endmodule
