// ============================================================================
// bertrim_ctrl.sv -- calibration search and gain decode of bertrim
// ============================================================================
module bertrim_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       cmp,
  input  logic [1:0] gain,
  output logic [5:0] trim,
  output logic       sign,
  output logic       half,
  output logic       s_norm,
  output logic       s_short,
  output logic       s_rst,
  output logic       cmpclk,
  output logic       done,
  output logic       saturated,
  output logic [3:0] tap
);

  sar_cal search (
    .clk       (clk),
    .rst_n     (rst_n),
    .cmp       (cmp),
    .trim      (trim),
    .sign      (sign),
    .half      (half),
    .s_norm    (s_norm),
    .s_short   (s_short),
    .s_rst     (s_rst),
    .cmpclk    (cmpclk),
    .done      (done),
    .saturated (saturated)
  );

  // taps open with S_norm through the search
  mode_ctrl modes (
    .gain   (gain),
    .normal (s_norm),
    .tap    (tap)
  );

endmodule
