module savtx_decoder(clk);
  input clk;
endmodule
