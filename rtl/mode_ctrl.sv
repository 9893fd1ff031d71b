// ============================================================================
// mode_ctrl.sv -- gain pins decoded to the feedback taps
// ============================================================================
module mode_ctrl (
  input  logic [1:0] gain,
  output logic [3:0] tap
);

  // The decode is combinational, so that the gain follows the pins through
  // reset and with the clock stopped.
  assign tap = 4'b0001 << gain;

endmodule
