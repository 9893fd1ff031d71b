* ============================================================================
* bertrim.spice -- self-calibrating baseband amplifier, top cell
* ============================================================================
.include core.spice

.subckt bertrim VDD DVDD VSS VCM INP IN OUT
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMB5 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0
+ SIGN SIGNB HALF HALFB NORM NORMB SHORT SHORTB RST RSTB CMPCLK CMPCLKB CMPOUT

* reference
Xbias   VDD VSS PBIAS PCAS PDAC  bias

* amplifier and trim DAC
Xcore   VDD VSS INP INN OUT PBIAS PCAS PDAC
+       B5 B4 B3 B2 B1 B0 BB5 BB4 BB3 BB2 BB1 BB0 H HB S SB  core

* input network and mode switches
Xsw     VDD VSS IN OUT INN VCM NORMH NORMHB SHORTH SHORTHB RSTH RSTHB  switches

* decision comparator
Xcmp    VDD DVDD VSS OUT VCM CLKH CMPOUT  comparator

* level shifters, dvdd to vdd
Xls5    VDD DVDD VSS TRIM5  TRIMB5  B5     BB5      levelshift
Xls4    VDD DVDD VSS TRIM4  TRIMB4  B4     BB4      levelshift
Xls3    VDD DVDD VSS TRIM3  TRIMB3  B3     BB3      levelshift
Xls2    VDD DVDD VSS TRIM2  TRIMB2  B2     BB2      levelshift
Xls1    VDD DVDD VSS TRIM1  TRIMB1  B1     BB1      levelshift
Xls0    VDD DVDD VSS TRIM0  TRIMB0  B0     BB0      levelshift
Xlss    VDD DVDD VSS SIGN   SIGNB   S      SB       levelshift
Xlsh    VDD DVDD VSS HALF   HALFB   H      HB       levelshift
Xlsn    VDD DVDD VSS NORM   NORMB   NORMH  NORMHB   levelshift
Xlsz    VDD DVDD VSS SHORT  SHORTB  SHORTH SHORTHB  levelshift
Xlsr    VDD DVDD VSS RST    RSTB    RSTH   RSTHB    levelshift
Xlsc    VDD DVDD VSS CMPCLK CMPCLKB CLKH   CLKHB    levelshift

* wire load estimates, until the top is drawn
CwOUT   OUT    VSS 40f  ; op-amp output to feedback network and comparator
CwINN   INN    VSS 10f  ; short run, the three switches sit at the input
CwVCM   VCM    VSS 40f  ; common mode to input pair, S_short and comparator
CwCLK   CLKH   VSS 20f  ; comparator clock from the shifter row
CwRST   RSTH   VSS 15f  ; switch controls from the shifter row
CwRSTB  RSTHB  VSS 15f
CwSH    SHORTH VSS 15f
CwSHB   SHORTHB VSS 15f
CwNM    NORMH  VSS 15f
CwNMB   NORMHB VSS 15f
.ends bertrim
