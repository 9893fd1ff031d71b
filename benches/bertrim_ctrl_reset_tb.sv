// ============================================================================
// bertrim_ctrl_reset_tb.sv -- unknown outputs of bertrim_ctrl after reset
// ============================================================================
`timescale 1ns / 1ps

module bertrim_ctrl_reset_tb;

  localparam int PERIOD_NS    = 100;
  localparam int RESET_CYCLES = 4;
  localparam int LIMIT_CYCLES = 400;
  localparam int AFTER_DONE   = 8;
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
  int          checked;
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
    for (int i = 0; i < OUTPUTS; i++) begin
      checked++;
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown++;
        $display("unknown output bit %0d (%b) %s", i, outputs, when);
      end
    end
  endtask

  // GAIN during the search, by cycle after the release
  function automatic logic [1:0] search_gain(input int cycle, input logic [1:0] now);
    case (cycle)
      30:      return 2'b00;
      60:      return 2'b10;
      90:      return 2'b11;
      131:     return 2'b00;
      default: return now;
    endcase
  endfunction

  initial begin
    pattern  = 16'hace1;
    unknown  = 0;
    checked  = 0;
    cycles   = 0;
    finished = 1'b0;

    // reset held with the clock running, GAIN changed once
    rst_n = 1'b0;
    for (int i = 0; i < RESET_CYCLES; i++) begin
      @(negedge clk);
      if (i == RESET_CYCLES / 2)
        gain = 2'b11;
      check("in reset");
    end

    // release a quarter cycle after a rising edge
    @(posedge clk);
    #(PERIOD_NS / 4) rst_n = 1'b1;

    // GAIN changed four times during the search
    while (!finished && cycles < LIMIT_CYCLES) begin
      @(negedge clk);
      cycles++;
      gain = search_gain(cycles, gain);
      check($sformatf("at cycle %0d", cycles));
      finished = (done === 1'b1);
    end
    if (!finished)
      $fatal(1, "done not asserted within %0d cycles of the release", LIMIT_CYCLES);

    // After done the taps follow GAIN without a clock, so each change is
    // checked before the next rising edge as well.
    for (int i = 0; i < AFTER_DONE; i++) begin
      @(negedge clk);
      check("after done");
      if (i % 2 == 0) begin
        #(PERIOD_NS / 4) gain = gain + 2'b01;
        #(PERIOD_NS / 8) check("after done, between clock edges");
      end
    end

    $display("done_cycles = %0d", cycles);
    $display("unknown_outputs = %0d", unknown);
    $display("checked_bits = %0d", checked);
    $finish;
  end

endmodule
