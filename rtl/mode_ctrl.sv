// ============================================================================
// mode_ctrl.sv -- gain pins decoded to the feedback taps
// ============================================================================
module mode_ctrl (
  input  logic [1:0] gain,
  input  logic       normal,
  output logic [3:0] tap
);

  // The decode stays combinational, so a GAIN change in reset or after done
  // needs no clock. Gating it with S_norm, a register, opens and closes every
  // tap glitch-free on the clock edges of S_norm, so the taps stay off from
  // the release to done whatever GAIN does.
  assign tap = normal ? 4'b0001 << gain : 4'b0000;

endmodule
