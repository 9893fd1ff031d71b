* ============================================================================
* fixture.spice -- source, load and supplies around the top cell
* ============================================================================
.include ../cells/bertrim.spice

* supplies and common mode, ramped from zero in a transient when ramp=1
.param ramp=0 tramp=1u
Vvdd    vdd     0       dc {vdd}   pwl(0 {vdd*(1-ramp)}   {tramp} {vdd})
Vdvdd   dvdd    0       dc {dvdd}  pwl(0 {dvdd*(1-ramp)}  {tramp} {dvdd})
Vcm     vcm_src 0       dc {vdd/2} pwl(0 {vdd/2*(1-ramp)} {tramp} {vdd/2})

* common mode, 500 ohm source
Rcm     vcm_src vcm     500

* mixer IF output, 200 ohm with 1 pF
Rsrc    in_src  in      200
Csrc    in      0       1p

* op-amp non-inverting input, tied to VCM in use
.param inp_offset=0
Vinp    inp     vcm     {inp_offset}

* next stage
Cload   out     0       2p
Ccmpout cmpout  0       5f

Xdut    vdd dvdd 0 vcm inp in out
+       trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+       sign signb half halfb norm normb short shortb rst rstb cmpclk cmpclkb cmpout
+       bertrim
