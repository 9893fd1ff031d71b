// ============================================================================
// sar_cal_cosim.v -- d_cosim wrapper of sar_cal
// ============================================================================
// vlnggen reorders ports, so the logic sees one input and one output vector.
module sar_cal_cosim (
  input  wire [2:0]  din,
  output wire [24:0] dout
);

  wire [5:0] trim;
  wire       sign, half, s_norm, s_short, s_rst, cmpclk, done;

  sar_cal logic_core (
    .clk     (din[0]),
    .rst_n   (din[1]),
    .cmp     (din[2]),
    .trim    (trim),
    .sign    (sign),
    .half    (half),
    .s_norm  (s_norm),
    .s_short (s_short),
    .s_rst   (s_rst),
    .cmpclk  (cmpclk),
    .done    (done)
  );

  // level shifters take each bit with its complement
  assign dout = {done,
                 ~cmpclk,  cmpclk,
                 ~s_rst,   s_rst,
                 ~s_short, s_short,
                 ~s_norm,  s_norm,
                 ~half,    half,
                 ~sign,    sign,
                 ~trim,    trim};

endmodule
