* ============================================================================
* top.spice -- small top cell for the probe copy
* ============================================================================
.include core.spice

.subckt bertrim VDD VSS VCM INP IN OUT
+ B5 BB5

* amplifier
Xcore   VDD VSS INP INN OUT PBIAS PCAS PDAC
+       B5 BB5  core   ; comment after the nodes
Xsw     VDD VSS IN OUT INN VCM  switches
CwOUT   OUT    VSS 40f
.ends bertrim
