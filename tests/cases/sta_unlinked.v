// the inverter is a cell of no library
module sta_half_cycle(clk, rst_n, dec, valid);
  input clk;
  input rst_n;
  input dec;
  output valid;
  wire launched;
  wire inverted;
  sky130_fd_sc_hd__dfxtp_1 launch (
    .CLK(clk),
    .D(dec),
    .Q(launched)
  );
  nokit__inv_1 inverter (
    .A(launched),
    .Y(inverted)
  );
  sky130_fd_sc_hd__dfrtn_1 capture (
    .CLK_N(clk),
    .D(inverted),
    .RESET_B(rst_n),
    .Q(valid)
  );
endmodule
