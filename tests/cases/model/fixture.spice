* ============================================================================
* fixture.spice -- small fixture for the probe copy
* ============================================================================
.include ../cells/bertrim.spice
.include sources.spice
Vvdd    vdd     0       dc {vdd}
Cload   out     0       2p
Xdut    vdd 0 vcm inp in out
+       trim5 trimb5
+       amplifier
