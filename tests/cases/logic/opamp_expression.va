// ============================================================================
// opamp_expression.va -- model default given as an expression
// ============================================================================
module bertrim_opamp(vdd, vss, inp, inn, out);
  parameter real gm1     = 2 * 0.25m from (0:inf);
  parameter real i1max   = 40u    from (0:inf);
  parameter real iunit   = 125n   from [0:inf);
endmodule
