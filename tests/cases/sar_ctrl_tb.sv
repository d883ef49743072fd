// Icarus testbench for sar_ctrl with an ideal comparator bank
`timescale 1ns / 1ps

module sar_ctrl_tb;

  real period = 2.0;
  real bank_delay = 1.0;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic [6:0] dec = 7'b0;
  logic       sample, cmp_clk, valid;
  logic [5:0] dout;
  logic [3:0][5:0] dacp;
  logic [3:0][5:0] dacn;

  sar_ctrl dut (
    .clk, .rst_n, .dec, .sample, .cmp_clk,
    .dacp0(dacp[0]), .dacp1(dacp[1]), .dacp2(dacp[2]), .dacp3(dacp[3]),
    .dacn0(dacn[0]), .dacn1(dacn[1]), .dacn2(dacn[2]), .dacn3(dacn[3]),
    .dout, .valid
  );

  // Inputs in LSB above -0.8 V, so the ideal word is floor(x) clipped to 0..63.
  // They straddle every coarse threshold and both ends of the range.
  real inputs [$] = '{37.3, 0.5, 63.5, 7.5, 8.5, 15.7, 16.2, 31.5, 32.5, 23.9,
                      24.1, 39.6, 40.4, 47.5, 48.5, 55.5, 56.5, 62.2, -3.0, 70.0,
                      12.3, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 44.8, 59.1, 28.0625};

  int  failures = 0;
  real held_input;
  int  input_index = 0;
  real sampled [$];
  int  comparisons = 0;
  int  words = 0;
  int  starts = 0;

  function automatic int ideal_word(real x);
    int w;
    if (x < 0.0)
      return 0;
    w = int'($floor(x));
    return w > 63 ? 63 : w;
  endfunction

  localparam logic [5:0] PRESET = 6'b100000;

  // Icarus gets $isunknown of a concatenation wrong, so the reduction XOR is used.
  function automatic logic unknown_outputs();
    logic [56:0] outputs;
    outputs = {sample, cmp_clk, dout, valid, dacp, dacn};
    return (^outputs) === 1'bx;
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= 20)
      $display("FAIL %0t: %s", $realtime, message);
  endtask

  task automatic check_dac(logic [3:0][5:0] expected, string what);
    for (int i = 0; i < 4; i++) begin
      if (dacp[i] !== expected[i])
        fail($sformatf("%s: dacp%0d = %b, expected %b", what, i, dacp[i], expected[i]));
      if (dacn[i] !== ~dacp[i])
        fail($sformatf("%s: dacn%0d = %b is not the complement of %b", what, i, dacn[i], dacp[i]));
    end
  endtask

  // clock and reset
  initial begin
    if ($value$plusargs("period=%f", period))
      bank_delay = period / 2.0;
    forever #(period / 2.0) clk = ~clk;
  end

  initial begin
    if ($test$plusargs("dump")) begin
      $dumpfile("sar_ctrl_tb.vcd");
      $dumpvars(0, sar_ctrl_tb);
    end
    #(period * 3.25);
    check_reset();
    #(period * 2.0);
    rst_n = 1'b1;
  end

  task automatic check_reset();
    logic [3:0][5:0] presets;
    presets = {4{PRESET}};
    if (unknown_outputs())
      fail($sformatf("unknown output in reset: sample=%b cmp_clk=%b dout=%b valid=%b",
                     sample, cmp_clk, dout, valid));
    if (sample !== 1'b1 || cmp_clk !== 1'b0 || dout !== 6'd0 || valid !== 1'b0)
      fail($sformatf("reset state sample=%b cmp_clk=%b dout=%0d valid=%b", sample, cmp_clk, dout, valid));
    check_dac(presets, "reset");
  endtask

  // unknown outputs after reset
  always @(clk)
    if (rst_n) begin
      #(period / 8.0);
      if (unknown_outputs())
        fail($sformatf("unknown output: sample=%b cmp_clk=%b dout=%b valid=%b dacp=%h dacn=%h",
                       sample, cmp_clk, dout, valid, dacp, dacn));
    end

  // input held at the sampling instant
  always @(negedge sample) begin
    logic [3:0][5:0] presets;
    held_input = inputs[input_index % inputs.size()];
    input_index++;
    sampled.push_back(held_input);
    presets = {4{PRESET}};
    #(period / 4.0);
    check_dac(presets, "just after the sampling instant");
  end

  // ideal bank
  // Each DAC code D puts its preamplifier threshold at 64 - D LSB, and the odd
  // latches fall midway between two neighbours.
  always @(posedge cmp_clk) begin
    real thresholds [4];
    logic [3:0][5:0] codes;
    logic [6:0] decision;
    int result;
    comparisons++;
    for (int i = 0; i < 4; i++) begin
      codes[i] = dacp[i];
      thresholds[i] = 64.0 - real'(dacp[i]);
    end
    for (int k = 0; k < 7; k++)
      if (k % 2 == 0)
        decision[k] = held_input > thresholds[k / 2];
      else
        decision[k] = held_input > (thresholds[k / 2] + thresholds[k / 2 + 1]) / 2.0;
    check_expected_codes();
    #(bank_delay);
    dec = decision;
    #(period - bank_delay - period / 10.0);
    if (!cmp_clk)
      fail("cmp_clk high for less than one clock");
    check_dac(codes, "DAC moved during a comparison");
  end

  task automatic check_expected_codes();
    logic [3:0][5:0] expected;
    int coarse;
    coarse = ideal_word(held_input) / 8;
    for (int i = 0; i < 4; i++)
      if (comparisons % 2 == 1)
        expected[i] = {3'(7 - 2 * i), 3'b000};
      else
        expected[i] = {~3'(coarse), 3'(7 - 2 * i)};
    check_dac(expected, comparisons % 2 == 1 ? "coarse codes" : "fine codes");
  endtask

  // output words
  // A word is loaded at the sampling edge of the following conversion, so at
  // the start of each track slot dout holds the conversion sampled two
  // sampling edges back.
  always @(posedge sample) begin
    if (rst_n) begin
      starts++;
      if (starts == 1) begin
        if (valid !== 1'b0)
          fail("valid before the first word");
      end else if (sampled.size() >= 2) begin
        words++;
        if (valid !== 1'b1)
          fail("valid low after the first word");
        if (dout !== 6'(ideal_word(sampled[sampled.size() - 2])))
          fail($sformatf("input %f gave dout %0d, expected %0d", sampled[sampled.size() - 2],
                         dout, ideal_word(sampled[sampled.size() - 2])));
      end
    end
  end

  // finish
  initial begin
    #(period * 10.0);
    wait (words >= inputs.size());
    #(period);
    $display("words = %0d", words);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(period * 5.0 * (inputs.size() + 10));
    fail("timeout");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
