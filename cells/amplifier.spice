* ============================================================================
* amplifier.spice -- analog top with the op-amp's INP as a port
* ============================================================================
.include core.spice

.subckt amplifier VDD DVDD VSS VCM INP IN OUT
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMB5 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0
+ SIGN SIGNB HALF HALFB NORM NORMB SHORT SHORTB RST RSTB CMPCLK CMPCLKB
+ TAP5 TAP10 TAP20 TAP40 TAPB5 TAPB10 TAPB20 TAPB40 CMPOUT

* reference
Xbias   VDD VSS PBIAS PCAS PDAC  bias

* amplifier and trim DAC
Xcore   VDD VSS INP INN OA PBIAS PCAS PDAC
+       B5 B4 B3 B2 B1 B0 BB5 BB4 BB3 BB2 BB1 BB0 H HB S SB T20H T40H T20HB T40HB  core

* gain string, tap and mode switches
Xsw     VDD VSS IN OUT OA INN VCM NORMH NORMHB SHORTH SHORTHB RSTH RSTHB
+       T5H T10H T20H T40H T5HB T10HB T20HB T40HB  switches

* decision comparator, on the op-amp's output node
Xcmp    VDD DVDD VSS OA VCM CLKH CMPOUT  comparator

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
Xlt5    VDD DVDD VSS TAP5   TAPB5   T5H    T5HB     levelshift
Xlt10   VDD DVDD VSS TAP10  TAPB10  T10H   T10HB    levelshift
Xlt20   VDD DVDD VSS TAP20  TAPB20  T20H   T20HB    levelshift
Xlt40   VDD DVDD VSS TAP40  TAPB40  T40H   T40HB    levelshift

* ----------------------------------------------------------------------------
* wire load estimates, until the top is drawn
* ----------------------------------------------------------------------------
CwOA    OA     VSS 40f  ; op-amp output to the force switches, S_rst and comparator
CwOUT   OUT    VSS 20f  ; sense switches to the pin
CwINN   INN    VSS 10f  ; short run, the three switches sit at the input
CwVCM   VCM    VSS 40f  ; common mode to input pair, S_short and comparator
CwCLK   CLKH   VSS 20f  ; comparator clock from the shifter row
CwRST   RSTH   VSS 15f  ; switch controls from the shifter row
CwRSTB  RSTHB  VSS 15f
CwSH    SHORTH VSS 15f
CwSHB   SHORTHB VSS 15f
CwNM    NORMH  VSS 15f
CwNMB   NORMHB VSS 15f
CwT5    T5H    VSS 30f  ; tap controls, two gate pairs each along the string
CwT10   T10H   VSS 30f
CwT20   T20H   VSS 30f
CwT40   T40H   VSS 30f
CwT5B   T5HB   VSS 30f
CwT10B  T10HB  VSS 30f
CwT20B  T20HB  VSS 30f
CwT40B  T40HB  VSS 30f

* steering bus, shifter row to the core's array, about 150 um of Metal3
CwB5    B5     VSS 20f
CwB4    B4     VSS 20f
CwB3    B3     VSS 20f
CwB2    B2     VSS 20f
CwB1    B1     VSS 20f
CwB0    B0     VSS 20f
CwBB5   BB5    VSS 20f
CwBB4   BB4    VSS 20f
CwBB3   BB3    VSS 20f
CwBB2   BB2    VSS 20f
CwBB1   BB1    VSS 20f
CwBB0   BB0    VSS 20f
CwH     H      VSS 20f
CwHB    HB     VSS 20f
CwS     S      VSS 20f
CwSB    SB     VSS 20f
CwPDAC  PDAC   VSS 30f  ; DAC reference beside the bus, between VDD shields

* steering bus to PDAC
* PDAC runs between VDD shields, so each line couples only by fringe field.
* The complementary lines of a pair would cancel if they coupled alike, so
* the line at the bus edge next to PDAC (BB5, the MSB) is given five times
* the coupling of the others, which leaves a net kick at every MSB edge.
CcB5    B5     PDAC 0.2f
CcB4    B4     PDAC 0.2f
CcB3    B3     PDAC 0.2f
CcB2    B2     PDAC 0.2f
CcB1    B1     PDAC 0.2f
CcB0    B0     PDAC 0.2f
CcBB5   BB5    PDAC 1f
CcBB4   BB4    PDAC 0.2f
CcBB3   BB3    PDAC 0.2f
CcBB2   BB2    PDAC 0.2f
CcBB1   BB1    PDAC 0.2f
CcBB0   BB0    PDAC 0.2f
CcH     H      PDAC 0.2f
CcHB    HB     PDAC 0.2f
CcS     S      PDAC 0.2f
CcSB    SB     PDAC 0.2f
.ends amplifier
