// Conversion control for freqdual-sar. A self-correcting five-state ring on clk
// (five clocks a conversion) times the track, coarse and fine cycles. Coarse
// decisions flow through seven transparent hold latches and a two-level
// thermometer decode straight into the fine DAC MSBs, and the finished word is
// loaded once a conversion, two clocks after the fine cycle, behind a kit clock gate.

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
  logic       coarse;
  logic       compare;
  logic       fine;
  logic       primed;
  logic       hold_open;
  logic [6:0] hold;
  logic [2:0] coarse_result;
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

  // comparator clock and fine select
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      compare <= 1'b0;
      fine    <= 1'b0;
      primed  <= 1'b0;
    end else begin
      compare <= phase[1] | phase[3];
      fine    <= phase[2] | phase[3];
      primed  <= primed | phase[4];
    end

  // The bank clock goes out through a kit delay cell (0.3 ns at tt, 0.6 ns at
  // ss) so that the coarse codes, which leave half a clock after the sampling
  // edge, have settled on the top plates before the preamplifiers start.
  sky130_fd_sc_hd__clkdlybuf4s25_2 compare_delay (
    .A (compare),
    .X (cmp_clk)
  );

  // Coarse codes leave on the falling edge after the sampling edge, so the
  // bottom plates move half a clock after sample falls and never while the
  // sampling switch is still on.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n)
      coarse <= 1'b0;
    else
      coarse <= phase[1] | phase[2];

  // coarse hold latches
  // Open from the coarse cmp_clk edge until coarse falls half a clock after
  // the fine select, so late coarse decisions still reach the fine code. When
  // the decisions land after the fine select (a slow bank at ss), the MSBs
  // first take the previous conversion's fine thermometer and then correct,
  // which costs reference charge but no accuracy.
  assign hold_open = coarse & ~phase[1];

  always_latch
    if (hold_open)
      hold <= dec;

  assign coarse_result = thermometer_to_binary(hold);

  // DAC codes
  sar_ctrl_dac #(.INDEX(0)) dac0 (.fine, .coarse, .coarse_result, .dacp(dacp0), .dacn(dacn0));
  sar_ctrl_dac #(.INDEX(1)) dac1 (.fine, .coarse, .coarse_result, .dacp(dacp1), .dacn(dacn1));
  sar_ctrl_dac #(.INDEX(2)) dac2 (.fine, .coarse, .coarse_result, .dacp(dacp2), .dacn(dacn2));
  sar_ctrl_dac #(.INDEX(3)) dac3 (.fine, .coarse, .coarse_result, .dacp(dacp3), .dacn(dacn3));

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
      dout  <= {coarse_result, thermometer_to_binary(dec)};
      valid <= 1'b1;
    end

endmodule


// One DAC's code. Kept as its own hierarchy through mapping so that every DAC
// gets its own MSB gates, rather than one shared gate with buffers behind it
// on the path from the hold latches.
(* keep_hierarchy *)
module sar_ctrl_dac #(
  parameter int INDEX = 0
) (
  input  logic       fine,
  input  logic       coarse,
  input  logic [2:0] coarse_result,
  output logic [5:0] dacp,
  output logic [5:0] dacn
);

  localparam logic [2:0] STEP = 3'(7 - 2 * INDEX);

  always_comb
    if (fine)
      dacp = {~coarse_result, STEP};
    else if (coarse)
      dacp = {STEP, 3'b000};
    else
      dacp = 6'b100000;

  assign dacn = ~dacp;

endmodule
