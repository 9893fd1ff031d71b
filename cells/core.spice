* ============================================================================
* core.spice -- op-amp and trim DAC, the drawn unit
* ============================================================================
.include opamp.spice
.include trimdac.spice

.subckt core VDD VSS INP INN OUT PBIAS PCAS PDAC
+ B5 B4 B3 B2 B1 B0 BB5 BB4 BB3 BB2 BB1 BB0 H HB S SB T20 T40 TB20 TB40

* amplifier
Xopamp  VDD VSS INP INN OUT PBIAS PCAS TRIMA TRIMB T20 T40 TB20 TB40  opamp

* trim DAC
Xdac    VDD VSS PDAC PCAS B5 B4 B3 B2 B1 B0 BB5 BB4 BB3 BB2 BB1 BB0
+       H HB S SB TRIMA TRIMB  trimdac
.ends core
