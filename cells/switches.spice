* ============================================================================
* switches.spice -- gain resistors and mode switches
* ============================================================================
.subckt switches VDD VSS IN OUT INN VCM NORM NORMB SHORT SHORTB RST RSTB

* input resistor
XRIN   IN     SUM    VSS    rppd  w=2u  l=15.2u    ; 2.0 kohm, the unit of Rf

* feedback resistor, ten input units
XRF1   SUM    F1     VSS    rppd  w=2u  l=15.2u    ; same unit as XRIN, so the gain tracks
XRF2   F1     F2     VSS    rppd  w=2u  l=15.2u
XRF3   F2     F3     VSS    rppd  w=2u  l=15.2u
XRF4   F3     F4     VSS    rppd  w=2u  l=15.2u
XRF5   F4     F5     VSS    rppd  w=2u  l=15.2u
XRF6   F5     F6     VSS    rppd  w=2u  l=15.2u
XRF7   F6     F7     VSS    rppd  w=2u  l=15.2u
XRF8   F7     F8     VSS    rppd  w=2u  l=15.2u
XRF9   F8     F9     VSS    rppd  w=2u  l=15.2u
XRF10  F9     OUT    VSS    rppd  w=2u  l=15.2u

* S_norm, summing node to INN
XMNN   SUM    NORM    INN   VSS   sg13_hv_nmos  w=8u   l=0.45u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u   ; 360 ohm at tt, 2.4 nV/rtHz at INN
XMNP   SUM    NORMB   INN   VDD   sg13_hv_pmos  w=16u  l=0.45u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u   ; PMOS half of the gate

* S_short, VCM to INN
XMSN   VCM    SHORT   INN   VSS   sg13_hv_nmos  w=4u   l=0.45u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u    ; 0.8 kohm, only holds INN
XMSP   VCM    SHORTB  INN   VDD   sg13_hv_pmos  w=8u   l=0.45u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u   ; PMOS half of the gate

* S_rst, OUT to INN
XMRN   OUT    RST     INN   VSS   sg13_hv_nmos  w=4u   l=0.45u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u    ; 0.8 kohm with 0.31 pF on INN, 0.25 ns
XMRP   OUT    RSTB    INN   VDD   sg13_hv_pmos  w=8u   l=0.45u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u   ; PMOS half, passes OUT near the top rail

* wire load estimates
CwSUM  SUM    VSS  15f    ; resistor array to S_norm
.ends switches
