* ============================================================================
* top.spice -- small amplifier level for the probe copy
* ============================================================================
.include core.spice

.subckt amplifier VDD VSS VCM INP IN OUT
+ B5 BB5

* amplifier
Xcore   VDD VSS INP INN OA PBIAS PCAS PDAC
+       B5 BB5  core   ; comment after the nodes
Xsw     VDD VSS IN OUT OA INN VCM  switches
CwOA    OA     VSS 40f
.ends amplifier
