// ============================================================================
// opamp_defaults.va -- model defaults with a known answer
// ============================================================================
module bertrim_cmp(inp, inn, out, dvdd, vss);
  parameter real vos    = 0.0;
  parameter real gm1    = 9.0;
endmodule

module bertrim_opamp(vdd, vss, inp, inn, out, b5, b4, b3, b2, b1, b0, sgn, hlf);
  parameter real gm1     = 0.5m   from (0:inf);
  parameter real i1max   = 40u    from (0:inf);
  parameter real vos     = 0.0;
  parameter real iunit   = 125n   from [0:inf);
endmodule
