// Conversion control for freqdual-sar. A self-correcting sequence on clk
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

  logic [2:0] phase;
  logic       track_n;
  logic       busy;
  logic       coarse_next;
  logic       compare_next;
  logic       fine_next;
  logic       compare;
  logic       fine;
  logic       fine_n;
  logic       coarse;
  logic       coarse_n;
  logic       primed;
  logic       output_enable;
  logic       hold_closed;
  logic [2:0] decision;
  logic [2:0] coarse_result;
  logic [2:0] coarse_result_n;
  logic       capture_clk;

  // control registers
  // At ss, 1.62 V and -40 C a kit register and an OR gate already take most of
  // the 2 ns clock, so every control register is loaded from register outputs
  // through one gate placed here, and each select that is an OR of two phases
  // is formed a clock ahead. phase[0] is held inverted (track_n), because the
  // kit's set registers take 1.4 ns from clock to output at ss.
  logic track_d;
  logic busy_d;
  logic coarse_next_d;
  logic compare_next_d;
  logic primed_d;
  logic primed_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase[2:1]   <= 2'b00;
      track_n      <= 1'b0;
      busy         <= 1'b0;
      coarse_next  <= 1'b0;
      compare_next <= 1'b0;
      fine_next    <= 1'b0;
      compare      <= 1'b0;
      primed       <= 1'b0;
    end else begin
      phase[2:1]   <= phase[1:0];
      track_n      <= track_d;
      busy         <= busy_d;
      coarse_next  <= coarse_next_d;
      compare_next <= compare_next_d;
      fine_next    <= coarse_next;
      compare      <= compare_next;
      primed       <= primed_d;
    end

  // conversion sequence
  // phase[0] is the track slot and phase[2:1] the two clocks after it. busy
  // covers the three clocks after the track slot and is formed a clock early
  // from phase[0] and coarse_next, and a new track slot starts whenever neither
  // phase[0] nor busy is set. So a conversion takes five clocks, and a sequence
  // that loses its token (an uneven reset release) restarts itself.
  sky130_fd_sc_hd__inv_2 phase0_gate (.A (track_n), .Y (phase[0]));
  sky130_fd_sc_hd__nand2b_1 track_gate (.A_N (busy), .B (track_n), .Y (track_d));
  sky130_fd_sc_hd__nand2b_1 busy_gate (.A_N (coarse_next), .B (track_n), .Y (busy_d));

  // selects a clock ahead
  // coarse_next is high in the first and second clock after the track slot,
  // compare_next in the first and third, and fine_next in the second and
  // third, each ahead of the select that it loads.
  sky130_fd_sc_hd__nand2b_1 coarse_next_gate (.A_N (phase[1]), .B (track_n), .Y (coarse_next_d));
  sky130_fd_sc_hd__nand2b_1 compare_next_gate (.A_N (phase[2]), .B (track_n), .Y (compare_next_d));

  // first word and output enable
  // primed is set during the first conversion, so the output gate first opens
  // for the word of that conversion.
  sky130_fd_sc_hd__inv_1 primed_inverter (.A (primed), .Y (primed_n));
  sky130_fd_sc_hd__nand2b_1 primed_gate (.A_N (fine_next), .B (primed_n), .Y (primed_d));
  sky130_fd_sc_hd__nor2_1 output_enable_gate (.A (track_n), .B (primed_n), .Y (output_enable));

  // The samplers get their own register, a copy of track_n, and a strong
  // inverter. A set register would rise 0.24 ns later than it falls at ss,
  // which the track slot cannot spare.
  logic sample_n;

  sky130_fd_sc_hd__dfrtp_1 sample_register (
    .CLK     (clk),
    .D       (track_d),
    .RESET_B (rst_n),
    .Q       (sample_n)
  );

  sky130_fd_sc_hd__inv_4 sample_driver (.A (sample_n), .Y (sample));

  // The bank clock goes out through a kit delay cell (0.3 ns at tt, 0.6 ns at
  // ss) so that the coarse codes, which leave half a clock after the sampling
  // edge, have settled on the top plates before the preamplifiers start.
  sky130_fd_sc_hd__clkdlybuf4s25_2 compare_delay (
    .A (compare),
    .X (cmp_clk)
  );

  // fine select, both polarities
  // One reset register gives both polarities through strong inverters, fine_n
  // one stage and fine two stages behind it, because each net carries about
  // 110 fF of code-driver inputs and wire and must move early in the track
  // slot. The kit's set registers took 1.9 ns from clock to output at ss with
  // this load, and a register's Q_N output 0.3 ns more than its Q.
  logic fine_q;
  logic fine_q_n;

  sky130_fd_sc_hd__dfrtp_2 fine_register (
    .CLK     (clk),
    .D       (fine_next),
    .RESET_B (rst_n),
    .Q       (fine_q)
  );

  sky130_fd_sc_hd__inv_2 fine_inverter (.A (fine_q), .Y (fine_q_n));
  sky130_fd_sc_hd__inv_8 fine_driver (.A (fine_q_n), .Y (fine));
  sky130_fd_sc_hd__inv_8 fine_n_driver (.A (fine_q), .Y (fine_n));

  // coarse select
  // Coarse codes leave on the falling edge after the sampling edge, so the
  // bottom plates move half a clock after sample falls and never while the
  // sampling switch is still on. The select is registered on the rising edge
  // and passed by latches that are open while clk is low, because a register
  // on the falling edge cannot take it in half a clock at ss. A select that
  // comes late only delays the codes. Each polarity has its own latch, which
  // drives the select inputs of all four DACs (about 50 fF with the wires).
  // The latches have no reset and follow the reset registers while clk is low.
  logic coarse_next_n;

  sky130_fd_sc_hd__inv_1 coarse_next_inverter (.A (coarse_next), .Y (coarse_next_n));
  sky130_fd_sc_hd__dlxtn_4 coarse_latch (.D (coarse_next), .GATE_N (clk), .Q (coarse));
  sky130_fd_sc_hd__dlxtn_4 coarse_n_latch (.D (coarse_next_n), .GATE_N (clk), .Q (coarse_n));

  // thermometer to binary
  // decision = {t3, t5 | t1 & ~t3, t6 | t4 & ~t5 | t2 & ~t3 | t0 & ~t1} of the
  // thermometer t = dec, as NAND-NAND of kit cells. The AND-OR cells that
  // mapping chose took 1.4 ns at ss, and this path carries a late coarse
  // decision to the fine code as well as the fine decision to the output word.
  logic one_n;
  logic three_n;
  logic five_n;
  logic six_n;
  logic one_below_three_n;
  logic four_below_five_n;
  logic two_below_three_n;
  logic zero_below_one_n;

  sky130_fd_sc_hd__inv_1 one_inverter (.A (dec[1]), .Y (one_n));
  sky130_fd_sc_hd__inv_1 three_inverter (.A (dec[3]), .Y (three_n));
  sky130_fd_sc_hd__inv_1 five_inverter (.A (dec[5]), .Y (five_n));
  sky130_fd_sc_hd__inv_1 six_inverter (.A (dec[6]), .Y (six_n));

  assign decision[2] = dec[3];

  sky130_fd_sc_hd__nand2_1 one_below_three (.A (dec[1]), .B (three_n), .Y (one_below_three_n));
  sky130_fd_sc_hd__nand2_1 result1 (.A (five_n), .B (one_below_three_n), .Y (decision[1]));

  sky130_fd_sc_hd__nand2_1 four_below_five (.A (dec[4]), .B (five_n), .Y (four_below_five_n));
  sky130_fd_sc_hd__nand2_1 two_below_three (.A (dec[2]), .B (three_n), .Y (two_below_three_n));
  sky130_fd_sc_hd__nand2_1 zero_below_one (.A (dec[0]), .B (one_n), .Y (zero_below_one_n));
  sky130_fd_sc_hd__nand4_1 result0 (
    .A (six_n), .B (four_below_five_n), .C (two_below_three_n), .D (zero_below_one_n),
    .Y (decision[0])
  );

  // coarse hold latches
  // Open from the coarse cmp_clk edge until coarse falls half a clock after
  // the fine select, so late coarse decisions still reach the fine code. When
  // the decisions land after the fine select (a slow bank at ss), the MSBs
  // first take the previous conversion's fine decisions and then correct,
  // which costs reference charge but no accuracy. The latches hold the decoded
  // result, and their Q_N outputs feed the N side.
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
    .GATE (output_enable),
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
  // preset otherwise. Where the two differ, NAND-NAND chooses between the fine
  // result and the coarse select, and a NAND or a NOR does the job where they
  // are the same bit. Every path from the fine select then passes at most two
  // simple gates, because the preset must reach the arrays early in the track
  // slot at ss (a mux took 0.9 ns from its select input).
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

    if (STEP[bit_index] != PRESET[bit_index]) begin : select
      logic p_fine;
      logic p_idle;
      logic n_fine;
      logic n_idle;

      sky130_fd_sc_hd__nand2_1 p_fine_gate (.A (fine), .B (result_n), .Y (p_fine));
      sky130_fd_sc_hd__nand2_1 p_idle_gate (.A (fine_n), .B (idle), .Y (p_idle));
      sky130_fd_sc_hd__nand2_1 n_fine_gate (.A (fine), .B (result), .Y (n_fine));
      sky130_fd_sc_hd__nand2_1 n_idle_gate (.A (fine_n), .B (idle_n), .Y (n_idle));
      if (DOUBLE) begin : double
        sky130_fd_sc_hd__nand2_2 p_driver (.A (p_fine), .B (p_idle), .Y (dacp[3 + bit_index]));
        sky130_fd_sc_hd__nand2_2 n_driver (.A (n_fine), .B (n_idle), .Y (dacn[3 + bit_index]));
      end else begin : single
        sky130_fd_sc_hd__nand2_1 p_driver (.A (p_fine), .B (p_idle), .Y (dacp[3 + bit_index]));
        sky130_fd_sc_hd__nand2_1 n_driver (.A (n_fine), .B (n_idle), .Y (dacn[3 + bit_index]));
      end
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
