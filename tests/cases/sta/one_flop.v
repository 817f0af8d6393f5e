module one_flop (clk, d, q);
  input clk, d;
  output q;
  sky130_fd_sc_hd__dfxtp_1 u1 (.CLK(clk), .D(d), .Q(q));
endmodule
