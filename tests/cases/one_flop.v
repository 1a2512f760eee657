module one_flop(Q, CLK, D, RST_N);
  output Q;
  wire Q;
  input CLK;
  wire CLK;
  input D;
  wire D;
  input RST_N;
  wire RST_N;
  sky130_fd_sc_hd__dfrtp_1 flop (
    .Q(Q),
    .CLK(CLK),
    .D(D),
    .RESET_B(RST_N)
  );
endmodule
