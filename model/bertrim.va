// ============================================================================
// bertrim.va -- behavioural model of the bertrim core and comparator
// ============================================================================
`include "disciplines.vams"
`include "constants.vams"

// ----------------------------------------------------------------------------
// smooth logic level and soft clamp
// ----------------------------------------------------------------------------
`define LEVEL(v, threshold, width)  (0.5 * (1.0 + tanh(((v) - (threshold)) / (width))))
`define SOFTPLUS(x)                 (max((x), 0.0) + ln(1.0 + exp(-abs(x))))

// ----------------------------------------------------------------------------
// two-stage Miller op-amp with the trim DAC on its first-stage load
// ----------------------------------------------------------------------------
module bertrim_opamp(vdd, vss, inp, inn, out, b5, b4, b3, b2, b1, b0, sgn, hlf);
  inout vdd, vss, inp, inn, out, b5, b4, b3, b2, b1, b0, sgn, hlf;
  electrical vdd, vss, inp, inn, out, b5, b4, b3, b2, b1, b0, sgn, hlf;
  electrical n1, nz;

  // Defaults are the model bench's fit at tt on the extracted core.

  // first stage, i1max the tail current
  parameter real gm1     = 0.618m  from (0:inf);
  parameter real r1      = 248k    from (0:inf);
  parameter real c1      = 0.594p  from [0:inf);
  parameter real i1max   = 100u    from (0:inf);
  parameter real vos     = 0.0;

  // compensation
  parameter real cc      = 1.639p  from (0:inf);
  parameter real rz      = 2.125k  from [0:inf);

  // second stage and output
  parameter real gm2     = 1.687m  from (0:inf);
  parameter real r2      = 66.9k   from (0:inf);
  parameter real cout    = 0.0     from [0:inf);
  parameter real i2max   = 300u    from (0:inf);
  parameter real vmargin = 0.15    from [0:inf);
  parameter real vn1max  = 1.0     from (0:inf);
  parameter real gclamp  = 10m     from (0:inf);
  parameter real vsoft   = 10m     from (0:inf);

  // trim DAC: unit current and the relative error of each group
  parameter real iunit   = 0.168u  from [0:inf);
  parameter real e5      = 0.0;
  parameter real e4      = 0.0;
  parameter real e3      = 0.0;
  parameter real e2      = 0.0;
  parameter real e1      = 0.0;
  parameter real e0      = 0.0;
  parameter real eh      = 0.0;

  // control inputs
  parameter real vlogic  = 0.6     from (0:inf);
  parameter real vwidth  = 20m     from (0:inf);

  real vd, vn1, vmid, vhigh, vlow, itrim, direction;

  analog begin
    vd    = V(inp, inn) + vos;
    vn1   = V(n1, vss);
    vmid  = V(vss) + 0.5 * V(vdd, vss);
    vhigh = V(vdd) - vmargin;
    vlow  = V(vss) + vmargin;

    // first stage, inverting into n1
    I(n1, vss) <+ i1max * tanh(gm1 * vd / i1max);
    I(n1, vss) <+ vn1 / r1 + c1 * ddt(vn1);
    I(n1, vss) <+ gclamp * vsoft * `SOFTPLUS((vn1 - vn1max) / vsoft);
    I(vss, n1) <+ gclamp * vsoft * `SOFTPLUS((-vn1 - vn1max) / vsoft);

    // trim current, sign high raises n1 and pulls OUT down
    itrim = iunit * (32.0 * (1.0 + e5) * `LEVEL(V(b5, vss), vlogic, vwidth)
                   + 16.0 * (1.0 + e4) * `LEVEL(V(b4, vss), vlogic, vwidth)
                   +  8.0 * (1.0 + e3) * `LEVEL(V(b3, vss), vlogic, vwidth)
                   +  4.0 * (1.0 + e2) * `LEVEL(V(b2, vss), vlogic, vwidth)
                   +  2.0 * (1.0 + e1) * `LEVEL(V(b1, vss), vlogic, vwidth)
                   +  1.0 * (1.0 + e0) * `LEVEL(V(b0, vss), vlogic, vwidth)
                   +  0.5 * (1.0 + eh) * `LEVEL(V(hlf, vss), vlogic, vwidth));
    direction = 2.0 * `LEVEL(V(sgn, vss), vlogic, vwidth) - 1.0;
    I(vss, n1) <+ direction * itrim;

    // Miller capacitor with its nulling resistor
    I(n1, nz) <+ V(n1, nz) / rz;
    I(nz, out) <+ cc * ddt(V(nz, out));

    // second stage, inverting, with its output limits
    I(out, vss) <+ i2max * tanh(gm2 * vn1 / i2max);
    I(out, vss) <+ (V(out) - vmid) / r2 + cout * ddt(V(out, vss));
    I(out, vss) <+ gclamp * vsoft * `SOFTPLUS((V(out) - vhigh) / vsoft);
    I(vss, out) <+ gclamp * vsoft * `SOFTPLUS((vlow - V(out)) / vsoft);
  end
endmodule

// ----------------------------------------------------------------------------
// comparator as a continuous high-gain stage
// ----------------------------------------------------------------------------
module bertrim_cmp(inp, inn, out, dvdd, vss);
  inout inp, inn, out, dvdd, vss;
  electrical inp, inn, out, dvdd, vss;

  parameter real vos    = 0.0;
  parameter real vlin   = 0.5m  from (0:inf);

  analog begin
    V(out, vss) <+ V(dvdd, vss) * 0.5 * (1.0 + tanh((V(inp, inn) - vos) / vlin));
  end
endmodule

// ----------------------------------------------------------------------------
// mode switch as a smooth conductance
// ----------------------------------------------------------------------------
module bertrim_switch(a, b, ctl, vss);
  inout a, b, ctl, vss;
  electrical a, b, ctl, vss;

  parameter real ron    = 400     from (0:inf);
  parameter real roff   = 1G      from (0:inf);
  parameter real vlogic = 0.6     from (0:inf);
  parameter real vwidth = 20m     from (0:inf);

  analog begin
    I(a, b) <+ V(a, b) * (1.0 / roff + (1.0 / ron - 1.0 / roff) * `LEVEL(V(ctl, vss), vlogic, vwidth));
  end
endmodule
