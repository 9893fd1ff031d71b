* ============================================================================
* fixture_inp.spice -- the level below the top, INP as a test port
* ============================================================================
.include ../cells/bertrim.spice
.include sources.spice

* op-amp non-inverting input, at VCM unless a bench moves it
.param inp_offset=0
Vinp    inp     vcm     {inp_offset}

Xdut    vdd dvdd 0 vcm inp in out
+       trim5 trim4 trim3 trim2 trim1 trim0 trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+       sign signb half halfb norm normb short shortb rst rstb cmpclk cmpclkb
+       tap5 tap10 tap20 tap40 tapb5 tapb10 tapb20 tapb40 cmpout
+       amplifier
