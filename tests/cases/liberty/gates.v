module savtx_decoder(clk, rst_n, code, rt, ct);
  input clk;
  input rst_n;
  sky130_fd_sc_hd__inv_1 _1_ (
    .A(clk),
    .Y(_0_)
  );
  sky130_fd_sc_hd__dfrtp_1 _2_ (
    .CLK(clk),
    .D(_0_),
    .Q(rt[1]),
    .RESET_B(rst_n)
  );
  sky130_fd_sc_hd__dfrtp_1 _3_ (.CLK(clk), .D(_0_), .Q(rt[2]), .RESET_B(rst_n));
  sky130_fd_sc_hd__inv_1 _4_ (.A(rst_n), .Y(_5_));
  sky130_fd_sc_hd__inv_1 _6_ (.A(_5_), .Y(_7_));
endmodule
