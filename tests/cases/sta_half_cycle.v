// half-cycle path from a rising-edge to a falling-edge register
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
  sky130_fd_sc_hd__inv_1 inverter (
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
