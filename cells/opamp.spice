* ============================================================================
* opamp.spice -- two-stage Miller op-amp with trim inputs
* ============================================================================
.subckt opamp VDD VSS INP INN OUT PBIAS PCAS TRIMA TRIMB

* tail
XM5    TAILL  PBIAS  VDD    VDD    sg13_hv_pmos  w=100u  l=2u  as=34p     ad=34p     ps=200.68u  pd=200.68u   ; five PBIAS units, 100 uA
XM5C   TAIL   PCAS   TAILL  VDD    sg13_hv_pmos  w=50u   l=1u  as=17p     ad=17p     ps=100.68u  pd=100.68u   ; cascode, 0.11 V above saturation at ss_cold

* input pair
* The wells are tied to TAIL to remove body effect, which buys the headroom
* that VCM = 1.5 V leaves at ss_cold.
XM1    TRIMB  INN    TAIL   TAIL   sg13_hv_pmos  w=200u  l=1u  as=68p     ad=68p     ps=400.68u  pd=400.68u   ; gm 0.62 mS at 50 uA
XM2    TRIMA  INP    TAIL   TAIL   sg13_hv_pmos  w=200u  l=1u  as=68p     ad=68p     ps=400.68u  pd=400.68u   ; as XM1

* mirror load
XM3    TRIMB  TRIMB  VSS    VSS    sg13_hv_nmos  w=8u    l=1u  as=2.72p   ad=2.72p   ps=16.68u   pd=16.68u    ; gm 0.28 mS, under half of the pair's
XM4    TRIMA  TRIMB  VSS    VSS    sg13_hv_nmos  w=8u    l=1u  as=2.72p   ad=2.72p   ps=16.68u   pd=16.68u    ; as XM3

* second stage
XM6    OUT    TRIMA  VSS    VSS    sg13_hv_nmos  w=48u   l=1u  as=16.32p  ad=16.32p  ps=96.68u   pd=96.68u    ; six times the load density, gm 1.7 mS
XM7    OUT    PBIAS  VDD    VDD    sg13_hv_pmos  w=135u  l=1u  as=45.9p   ad=45.9p   ps=270.68u  pd=270.68u   ; 300 uA, L 1 um for low HD2

* compensation
XRZ    TRIMA  NZ     VSS           rppd          w=1u    l=8u                                                   ; 2.1 kohm, zero near the output pole
XCC    NZ     OUT                  cap_cmim      w=33u   l=33u                                                  ; 1.64 pF, GBW 60 MHz
.ends opamp
