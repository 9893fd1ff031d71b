// ============================================================================
// bertrim_ctrl_reset_tb.sv -- unknown outputs of bertrim_ctrl after reset
// ============================================================================
`timescale 1ns / 1ps

module bertrim_ctrl_reset_tb;

  localparam int PERIOD_NS    = 100;
  localparam int RESET_CYCLES = 4;
  localparam int LIMIT_CYCLES = 400;
  localparam int AFTER_DONE   = 8;
  localparam int GAIN_CYCLE   = 60;
  localparam int OUTPUTS      = 18;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        cmp;
  logic [1:0]  gain = 2'b01;
  logic [5:0]  trim;
  logic [3:0]  tap;
  logic        sign, half, s_norm, s_short, s_rst, cmpclk, done, saturated;
  logic [15:0] pattern;
  int          unknown;
  int          cycles;
  bit          finished;

  bertrim_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .cmp       (cmp),
    .gain      (gain),
    .trim      (trim),
    .sign      (sign),
    .half      (half),
    .s_norm    (s_norm),
    .s_short   (s_short),
    .s_rst     (s_rst),
    .cmpclk    (cmpclk),
    .done      (done),
    .saturated (saturated),
    .tap       (tap)
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  // comparator decisions from a 16-bit LFSR with a fixed seed
  // They change on the falling edge, half a cycle away from the sampling edge.
  always @(negedge clk)
    pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
  assign cmp = pattern[0];

  // count of output bits at X or Z, sampled mid-cycle
  task automatic check(input string when);
    logic [OUTPUTS-1:0] outputs;
    outputs = {tap, saturated, trim, sign, half, s_norm, s_short, s_rst, cmpclk, done};
    for (int i = 0; i < OUTPUTS; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("unknown output bit %0d (%b) %s", i, outputs, when);
      end
  endtask

  initial begin
    pattern  = 16'hace1;
    unknown  = 0;
    cycles   = 0;
    finished = 1'b0;

    // reset held with the clock running
    rst_n = 1'b0;
    repeat (RESET_CYCLES) begin
      @(negedge clk);
      check("in reset");
    end

    // release a quarter cycle after a rising edge
    @(posedge clk);
    #(PERIOD_NS / 4) rst_n = 1'b1;

    // GAIN changes once, in the middle of the search
    while (!finished && cycles < LIMIT_CYCLES) begin
      @(negedge clk);
      cycles++;
      if (cycles == GAIN_CYCLE)
        gain = 2'b10;
      check($sformatf("at cycle %0d", cycles));
      finished = (done === 1'b1);
    end
    if (!finished)
      $fatal(1, "done not asserted within %0d cycles of the release", LIMIT_CYCLES);

    repeat (AFTER_DONE) begin
      @(negedge clk);
      check("after done");
    end

    $display("done_cycles = %0d", cycles);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
