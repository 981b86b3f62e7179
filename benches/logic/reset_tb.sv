`timescale 1ns / 1ps

// Predictor from power-up: no output may be unknown once RST_N is asserted
module reset_tb;

  localparam real PERIOD = 500.0;
  localparam real CAPTURE = 28.0;
  localparam real UPDATE = 56.0;
  localparam real ASSERT_AT = 1.0;
  localparam int RESET_CYCLES = 4;
  localparam int RUN_CYCLES = 60;
  localparam int SEED = 1987;

  // Power-up leaves every input unknown, and nothing in the bench sets the
  // predictor's own state
  logic lclk;
  logic rst_n;
  logic dec;
  logic dout;
  logic pol;
  logic [4:0] mag;
  logic ovl;

  predictor dut (
      .lclk (lclk),
      .rst_n(rst_n),
      .dec  (dec),
      .dout (dout),
      .pol  (pol),
      .mag  (mag),
      .ovl  (ovl)
  );

  int seed = SEED;
  int samples;
  int unknown_outputs;
  logic [7:0] first_sample;
  logic [7:0] toggled;

  // RST_N is asserted 1 ns in, since a fall at time 0 can race the first
  // wait of the flip-flops. LCLK and dec stay unknown through most of reset.
  initial begin
    #(ASSERT_AT) rst_n = 1'b0;
    #(PERIOD - ASSERT_AT);
    lclk = 1'b0;
    for (int cycle = 0; cycle < RESET_CYCLES + RUN_CYCLES; cycle++) begin
      if (cycle == RESET_CYCLES - 1) dec = 1'b0;
      #(CAPTURE) lclk = 1'b1;
      #(UPDATE - CAPTURE) lclk = 1'b0;
      if (cycle == RESET_CYCLES - 1) rst_n = 1'b1;
      #(PERIOD / 2 - UPDATE);

      // 24 up decisions move every magnitude bit and ovl, then random ones
      if (cycle >= RESET_CYCLES + 24) dec = ($random(seed) % 4) != 0 ? dec : !dec;
      else if (cycle >= RESET_CYCLES - 1) dec = 1'b1;
      #(PERIOD / 2);
    end
    $finish(0);
  end

  // Every output bit, every nanosecond from the assertion on
  initial begin
    logic [7:0] outputs;
    #(ASSERT_AT + 0.5);
    forever begin
      outputs = {dout, pol, mag, ovl};
      for (int i = 0; i < 8; i++) begin
        samples++;
        if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown_outputs++;
      end
      if (samples == 8) first_sample = outputs;
      else toggled |= outputs ^ first_sample;
      #1;
    end
  end

  final begin
    $display("reset samples %0d, outputs that moved after release %0d of 8", samples,
             $countones(toggled));
    if (samples < 8 * int'(PERIOD) * (RESET_CYCLES + RUN_CYCLES)) begin
      $display("reset test ended early");
      unknown_outputs += 1;
    end
    $display("unknown_outputs = %0d", unknown_outputs);
  end

endmodule
