// ============================================================================
// bertrim_ctrl_cosim.v -- d_cosim wrapper of bertrim_ctrl
// ============================================================================
// vlnggen reorders ports, so the logic sees one input and one output vector.
// The output vector leaves in two ports, because the shim that vlnggen builds
// tests output bits with an int mask (1 << i) and reads bits 32 and up of a
// wider port wrongly. Verilator lists ports of up to 8 bits ahead of wider
// ones, so the XSPICE output vector still runs from dout[33] to dout[0].
module bertrim_ctrl_cosim (
  input  wire [4:0]  din,
  output wire [1:0]  dout_high,
  output wire [31:0] dout_low
);

  wire [33:0] dout;
  wire [5:0]  trim;
  wire [3:0]  tap;
  wire        sign, half, s_norm, s_short, s_rst, cmpclk, done, saturated;

  bertrim_ctrl logic_top (
    .clk       (din[0]),
    .rst_n     (din[1]),
    .cmp       (din[2]),
    .gain      (din[4:3]),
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

  // level shifters take each bit with its complement
  assign dout = {saturated, done,
                 ~tap[3],  tap[3],
                 ~tap[2],  tap[2],
                 ~tap[1],  tap[1],
                 ~tap[0],  tap[0],
                 ~cmpclk,  cmpclk,
                 ~s_rst,   s_rst,
                 ~s_short, s_short,
                 ~s_norm,  s_norm,
                 ~half,    half,
                 ~sign,    sign,
                 ~trim,    trim};

  assign dout_high = dout[33:32];
  assign dout_low  = dout[31:0];

endmodule
