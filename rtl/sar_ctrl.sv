// Conversion control for freqdual-sar. A self-correcting five-state ring on clk
// (five clocks a conversion) times the track, coarse and fine cycles. Coarse
// decisions are decoded and flow through three transparent hold latches straight
// into the fine DAC MSBs, and the finished word is loaded once a conversion, two
// clocks after the fine cycle, behind a kit clock gate.

module sar_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [6:0] dec,
  output logic       sample,
  output logic       cmp_clk,
  output logic [5:0] dacp0,
  output logic [5:0] dacp1,
  output logic [5:0] dacp2,
  output logic [5:0] dacp3,
  output logic [5:0] dacn0,
  output logic [5:0] dacn1,
  output logic [5:0] dacn2,
  output logic [5:0] dacn3,
  output logic [5:0] dout,
  output logic       valid
);

  function automatic logic [2:0] thermometer_to_binary(input logic [6:0] t);
    return {t[3],
            t[5] | t[1] & ~t[3],
            t[6] | t[4] & ~t[5] | t[2] & ~t[3] | t[0] & ~t[1]};
  endfunction

  logic [4:0] phase;
  logic       compare;
  logic       fine;
  logic       fine_n;
  logic       coarse;
  logic       coarse_n;
  logic       primed;
  logic       hold_closed;
  logic [2:0] decision;
  logic [2:0] coarse_result;
  logic [2:0] coarse_result_n;
  logic       capture_clk;

  // phase ring
  // A ring that loses its token (an uneven reset release) restarts itself,
  // because phase[0] is set whenever phase[3:0] are all low.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      phase <= 5'b00001;
    else
      phase <= {phase[3:0], ~|phase[3:0]};

  assign sample = phase[0];

  // comparator clock
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      compare <= 1'b0;
      primed  <= 1'b0;
    end else begin
      compare <= phase[1] | phase[3];
      primed  <= primed | phase[4];
    end

  // The bank clock goes out through a kit delay cell (0.3 ns at tt, 0.6 ns at
  // ss) so that the coarse codes, which leave half a clock after the sampling
  // edge, have settled on the top plates before the preamplifiers start.
  sky130_fd_sc_hd__clkdlybuf4s25_2 compare_delay (
    .A (compare),
    .X (cmp_clk)
  );

  // fine select, both polarities
  // Each polarity comes from its own register and drives half of the code
  // drivers, so the two carry the same load and leave the clock edge together.
  sky130_fd_sc_hd__dfrtp_4 fine_register (
    .CLK     (clk),
    .D       (phase[2] | phase[3]),
    .RESET_B (rst_n),
    .Q       (fine)
  );

  sky130_fd_sc_hd__dfstp_4 fine_n_register (
    .CLK   (clk),
    .D     (~(phase[2] | phase[3])),
    .SET_B (rst_n),
    .Q     (fine_n)
  );

  // coarse select
  // Coarse codes leave on the falling edge after the sampling edge, so the
  // bottom plates move half a clock after sample falls and never while the
  // sampling switch is still on.
  sky130_fd_sc_hd__dfbbn_2 coarse_register (
    .CLK_N   (clk),
    .D       (phase[1] | phase[2]),
    .RESET_B (rst_n),
    .SET_B   (1'b1),
    .Q       (coarse),
    .Q_N     (coarse_n)
  );

  // coarse hold latches
  // Open from the coarse cmp_clk edge until coarse falls half a clock after
  // the fine select, so late coarse decisions still reach the fine code. When
  // the decisions land after the fine select (a slow bank at ss), the MSBs
  // first take the previous conversion's fine decisions and then correct,
  // which costs reference charge but no accuracy. The latches hold the decoded
  // result, and their Q_N outputs feed the N side.
  assign decision    = thermometer_to_binary(dec);
  assign hold_closed = ~coarse | phase[1];

  for (genvar index = 0; index < 3; index++) begin : hold_latch
    sky130_fd_sc_hd__dlxbn_2 latch (
      .D      (decision[index]),
      .GATE_N (hold_closed),
      .Q      (coarse_result[index]),
      .Q_N    (coarse_result_n[index])
    );
  end

  // DAC codes
  // DAC0 and DAC3 have the longest code wires (10.5 to 13.8 fF), so their MSB
  // drivers are twice the size.
  sar_ctrl_dac #(.INDEX(0), .LONG_WIRES(1)) dac0 (
    .fine, .fine_n, .coarse, .coarse_n, .coarse_result, .coarse_result_n, .dacp(dacp0), .dacn(dacn0)
  );
  sar_ctrl_dac #(.INDEX(1), .LONG_WIRES(0)) dac1 (
    .fine, .fine_n, .coarse, .coarse_n, .coarse_result, .coarse_result_n, .dacp(dacp1), .dacn(dacn1)
  );
  sar_ctrl_dac #(.INDEX(2), .LONG_WIRES(0)) dac2 (
    .fine, .fine_n, .coarse, .coarse_n, .coarse_result, .coarse_result_n, .dacp(dacp2), .dacn(dacn2)
  );
  sar_ctrl_dac #(.INDEX(3), .LONG_WIRES(1)) dac3 (
    .fine, .fine_n, .coarse, .coarse_n, .coarse_result, .coarse_result_n, .dacp(dacp3), .dacn(dacn3)
  );

  // output word
  // The gate opens for the clock edge that ends the track slot, which is two
  // clocks after the fine decisions and after the hold latches have closed.
  sky130_fd_sc_hd__dlclkp_1 output_gate (
    .CLK  (clk),
    .GATE (phase[0] & primed),
    .GCLK (capture_clk)
  );

  always_ff @(posedge capture_clk or negedge rst_n)
    if (!rst_n) begin
      dout  <= 6'd0;
      valid <= 1'b0;
    end else begin
      dout  <= {coarse_result, decision};
      valid <= 1'b1;
    end

endmodule


// One DAC's code: the preset 100000 in track, {STEP, 000} in the coarse cycle
// and {~coarse_result, STEP} in the fine cycle, with the N array on the
// complement. Kept as its own hierarchy through mapping so that every DAC has
// its own MSB gates.
(* keep_hierarchy *)
module sar_ctrl_dac #(
  parameter int INDEX = 0,
  parameter bit LONG_WIRES = 0
) (
  input  logic       fine,
  input  logic       fine_n,
  input  logic       coarse,
  input  logic       coarse_n,
  input  logic [2:0] coarse_result,
  input  logic [2:0] coarse_result_n,
  output logic [5:0] dacp,
  output logic [5:0] dacn
);

  localparam logic [2:0] STEP = 3'(7 - 2 * INDEX);
  localparam logic [2:0] PRESET = 3'b100;

  // LSBs
  for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : lsb
    if (STEP[bit_index]) begin : switched
      sky130_fd_sc_hd__inv_1 p_driver (.A (fine_n), .Y (dacp[bit_index]));
      sky130_fd_sc_hd__inv_1 n_driver (.A (fine), .Y (dacn[bit_index]));
    end else begin : fixed
      assign dacp[bit_index] = 1'b0;
      assign dacn[bit_index] = 1'b1;
    end
  end

  // MSBs
  // Outside the fine cycle an MSB holds STEP while coarse is high and the
  // preset otherwise. A mux follows coarse where the two differ, and a NAND and
  // a NOR do the job where they are the same bit.
  for (genvar bit_index = 0; bit_index < 3; bit_index++) begin : msb
    logic result;
    logic result_n;
    logic idle;
    logic idle_n;

    assign result   = coarse_result[bit_index];
    assign result_n = coarse_result_n[bit_index];
    assign idle     = STEP[bit_index] ? coarse : coarse_n;
    assign idle_n   = STEP[bit_index] ? coarse_n : coarse;

    // Bit 5 drives the larger input buffer of its array, so it is doubled on
    // every DAC.
    localparam bit DOUBLE = LONG_WIRES || bit_index == 2;

    if (STEP[bit_index] != PRESET[bit_index] && DOUBLE) begin : mux_double
      sky130_fd_sc_hd__mux2i_2 p_driver (
        .A0 (result), .A1 (idle_n), .S (fine_n), .Y (dacp[3 + bit_index])
      );
      sky130_fd_sc_hd__mux2i_2 n_driver (
        .A0 (idle), .A1 (result_n), .S (fine), .Y (dacn[3 + bit_index])
      );
    end else if (STEP[bit_index] != PRESET[bit_index]) begin : mux_single
      sky130_fd_sc_hd__mux2i_1 p_driver (
        .A0 (result), .A1 (idle_n), .S (fine_n), .Y (dacp[3 + bit_index])
      );
      sky130_fd_sc_hd__mux2i_1 n_driver (
        .A0 (idle), .A1 (result_n), .S (fine), .Y (dacn[3 + bit_index])
      );
    end else if (STEP[bit_index] && DOUBLE) begin : high_double
      sky130_fd_sc_hd__nand2_2 p_driver (
        .A (fine), .B (result), .Y (dacp[3 + bit_index])
      );
      sky130_fd_sc_hd__nor2_2 n_driver (
        .A (fine_n), .B (result_n), .Y (dacn[3 + bit_index])
      );
    end else if (STEP[bit_index]) begin : high_single
      sky130_fd_sc_hd__nand2_1 p_driver (
        .A (fine), .B (result), .Y (dacp[3 + bit_index])
      );
      sky130_fd_sc_hd__nor2_1 n_driver (
        .A (fine_n), .B (result_n), .Y (dacn[3 + bit_index])
      );
    end else if (DOUBLE) begin : low_double
      sky130_fd_sc_hd__nor2_2 p_driver (
        .A (fine_n), .B (result), .Y (dacp[3 + bit_index])
      );
      sky130_fd_sc_hd__nand2_2 n_driver (
        .A (fine), .B (result_n), .Y (dacn[3 + bit_index])
      );
    end else begin : low_single
      sky130_fd_sc_hd__nor2_1 p_driver (
        .A (fine_n), .B (result), .Y (dacp[3 + bit_index])
      );
      sky130_fd_sc_hd__nand2_1 n_driver (
        .A (fine), .B (result_n), .Y (dacn[3 + bit_index])
      );
    end
  end

endmodule
