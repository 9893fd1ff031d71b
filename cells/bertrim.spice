* ============================================================================
* bertrim.spice -- self-calibrating baseband amplifier, top cell
* ============================================================================
.include amplifier.spice

.subckt bertrim VDD DVDD VSS VCM IN OUT
+ TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMB5 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0
+ SIGN SIGNB HALF HALFB NORM NORMB SHORT SHORTB RST RSTB CMPCLK CMPCLKB
+ TAP5 TAP10 TAP20 TAP40 TAPB5 TAPB10 TAPB20 TAPB40 CMPOUT

* The op-amp's INP is tied to VCM here, so that no user spends trim range on
* another common-mode point or leaves it open.
Xamp    VDD DVDD VSS VCM VCM IN OUT
+       TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 TRIMB5 TRIMB4 TRIMB3 TRIMB2 TRIMB1 TRIMB0
+       SIGN SIGNB HALF HALFB NORM NORMB SHORT SHORTB RST RSTB CMPCLK CMPCLKB
+       TAP5 TAP10 TAP20 TAP40 TAPB5 TAPB10 TAPB20 TAPB40 CMPOUT  amplifier
.ends bertrim
