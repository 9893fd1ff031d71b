* ============================================================================
* switches.spice -- gain string, tap switches and mode switches
* ============================================================================
.subckt switches VDD VSS IN OUT OA INN VCM NORM NORMB SHORT SHORTB RST RSTB
+ T5 T10 T20 T40 TB5 TB10 TB20 TB40

* input resistor
XRIN   IN     SUM    VSS    rppd  w=2u  l=15.2u    ; 2.0 kohm, the unit of the string

* ----------------------------------------------------------------------------
* feedback string
* ----------------------------------------------------------------------------
* Forty units of Rin from SUM, tapped after 5, 10, 20 and 40 units, so that
* every gain is a ratio of identical units. The string beyond the selected
* tap carries no current.
XRF01  SUM    F01    VSS    rppd  w=2u  l=15.2u    ; same unit as XRIN, so the gain tracks
XRF02  F01    F02    VSS    rppd  w=2u  l=15.2u
XRF03  F02    F03    VSS    rppd  w=2u  l=15.2u
XRF04  F03    F04    VSS    rppd  w=2u  l=15.2u
XRF05  F04    F05    VSS    rppd  w=2u  l=15.2u    ; tap of gain 5
XRF06  F05    F06    VSS    rppd  w=2u  l=15.2u
XRF07  F06    F07    VSS    rppd  w=2u  l=15.2u
XRF08  F07    F08    VSS    rppd  w=2u  l=15.2u
XRF09  F08    F09    VSS    rppd  w=2u  l=15.2u
XRF10  F09    F10    VSS    rppd  w=2u  l=15.2u    ; tap of gain 10
XRF11  F10    F11    VSS    rppd  w=2u  l=15.2u
XRF12  F11    F12    VSS    rppd  w=2u  l=15.2u
XRF13  F12    F13    VSS    rppd  w=2u  l=15.2u
XRF14  F13    F14    VSS    rppd  w=2u  l=15.2u
XRF15  F14    F15    VSS    rppd  w=2u  l=15.2u
XRF16  F15    F16    VSS    rppd  w=2u  l=15.2u
XRF17  F16    F17    VSS    rppd  w=2u  l=15.2u
XRF18  F17    F18    VSS    rppd  w=2u  l=15.2u
XRF19  F18    F19    VSS    rppd  w=2u  l=15.2u
XRF20  F19    F20    VSS    rppd  w=2u  l=15.2u    ; tap of gain 20
XRF21  F20    F21    VSS    rppd  w=2u  l=15.2u
XRF22  F21    F22    VSS    rppd  w=2u  l=15.2u
XRF23  F22    F23    VSS    rppd  w=2u  l=15.2u
XRF24  F23    F24    VSS    rppd  w=2u  l=15.2u
XRF25  F24    F25    VSS    rppd  w=2u  l=15.2u
XRF26  F25    F26    VSS    rppd  w=2u  l=15.2u
XRF27  F26    F27    VSS    rppd  w=2u  l=15.2u
XRF28  F27    F28    VSS    rppd  w=2u  l=15.2u
XRF29  F28    F29    VSS    rppd  w=2u  l=15.2u
XRF30  F29    F30    VSS    rppd  w=2u  l=15.2u
XRF31  F30    F31    VSS    rppd  w=2u  l=15.2u
XRF32  F31    F32    VSS    rppd  w=2u  l=15.2u
XRF33  F32    F33    VSS    rppd  w=2u  l=15.2u
XRF34  F33    F34    VSS    rppd  w=2u  l=15.2u
XRF35  F34    F35    VSS    rppd  w=2u  l=15.2u
XRF36  F35    F36    VSS    rppd  w=2u  l=15.2u
XRF37  F36    F37    VSS    rppd  w=2u  l=15.2u
XRF38  F37    F38    VSS    rppd  w=2u  l=15.2u
XRF39  F38    F39    VSS    rppd  w=2u  l=15.2u
XRF40  F39    F40    VSS    rppd  w=2u  l=15.2u    ; tap of gain 40

* ----------------------------------------------------------------------------
* tap switches, a Kelvin pair at each tap
* ----------------------------------------------------------------------------
* The force switch joins the op-amp's output node to the tap inside the loop,
* so its resistance sets no gain. The sense switch joins the tap to the OUT
* pin and carries only the load current. The loop gain is only about 15 dB
* at 1 MHz, so each gate's on-resistance is kept flat over the output swing,
* where an NMOS-heavy gate gave -55 dBc of second harmonic.
XMF5N  OA     T5      F05   VSS   sg13_hv_nmos  w=16u  l=0.45u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u   ; 136 ohm at tt, pole with 2 pF near 600 MHz
XMF5P  OA     TB5     F05   VDD   sg13_hv_pmos  w=80u  l=0.45u  as=27.2p  ad=27.2p  ps=160.7u  pd=160.7u   ; five NMOS widths, flat within 10 % over VCM +-0.5 V
XMS5N  F05    T5      OUT   VSS   sg13_hv_nmos  w=22u  l=0.45u  as=7.48p  ad=7.48p  ps=44.68u  pd=44.68u   ; 85 to 125 ohm with its PMOS, load current only
XMS5P  F05    TB5     OUT   VDD   sg13_hv_pmos  w=110u l=0.45u  as=37.4p  ad=37.4p  ps=220.7u  pd=220.7u   ; as the force PMOS
XMF10N OA     T10     F10   VSS   sg13_hv_nmos  w=16u  l=0.45u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
XMF10P OA     TB10    F10   VDD   sg13_hv_pmos  w=80u  l=0.45u  as=27.2p  ad=27.2p  ps=160.7u  pd=160.7u
XMS10N F10    T10     OUT   VSS   sg13_hv_nmos  w=22u  l=0.45u  as=7.48p  ad=7.48p  ps=44.68u  pd=44.68u
XMS10P F10    TB10    OUT   VDD   sg13_hv_pmos  w=110u l=0.45u  as=37.4p  ad=37.4p  ps=220.7u  pd=220.7u
XMF20N OA     T20     F20   VSS   sg13_hv_nmos  w=16u  l=0.45u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
XMF20P OA     TB20    F20   VDD   sg13_hv_pmos  w=80u  l=0.45u  as=27.2p  ad=27.2p  ps=160.7u  pd=160.7u
XMS20N F20    T20     OUT   VSS   sg13_hv_nmos  w=22u  l=0.45u  as=7.48p  ad=7.48p  ps=44.68u  pd=44.68u
XMS20P F20    TB20    OUT   VDD   sg13_hv_pmos  w=110u l=0.45u  as=37.4p  ad=37.4p  ps=220.7u  pd=220.7u
XMF40N OA     T40     F40   VSS   sg13_hv_nmos  w=16u  l=0.45u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u
XMF40P OA     TB40    F40   VDD   sg13_hv_pmos  w=80u  l=0.45u  as=27.2p  ad=27.2p  ps=160.7u  pd=160.7u
XMS40N F40    T40     OUT   VSS   sg13_hv_nmos  w=22u  l=0.45u  as=7.48p  ad=7.48p  ps=44.68u  pd=44.68u
XMS40P F40    TB40    OUT   VDD   sg13_hv_pmos  w=110u l=0.45u  as=37.4p  ad=37.4p  ps=220.7u  pd=220.7u

* ----------------------------------------------------------------------------
* mode switches
* ----------------------------------------------------------------------------

* S_norm, summing node to INN
XMNN   SUM    NORM    INN   VSS   sg13_hv_nmos  w=8u   l=0.45u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u   ; 360 ohm at tt, 2.4 nV/rtHz at INN
XMNP   SUM    NORMB   INN   VDD   sg13_hv_pmos  w=16u  l=0.45u  as=5.44p  ad=5.44p  ps=32.68u  pd=32.68u   ; PMOS half of the gate

* S_short, VCM to INN
XMSN   VCM    SHORT   INN   VSS   sg13_hv_nmos  w=4u   l=0.45u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u    ; 0.8 kohm, only holds INN
XMSP   VCM    SHORTB  INN   VDD   sg13_hv_pmos  w=8u   l=0.45u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u   ; PMOS half of the gate

* S_rst, op-amp output to INN
XMRN   OA     RST     INN   VSS   sg13_hv_nmos  w=4u   l=0.45u  as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u    ; 0.8 kohm with 0.31 pF on INN, 0.25 ns
XMRP   OA     RSTB    INN   VDD   sg13_hv_pmos  w=8u   l=0.45u  as=2.72p  ad=2.72p  ps=16.68u  pd=16.68u   ; PMOS half, passes OA near the top rail

* wire load estimates
CwSUM  SUM    VSS  15f    ; resistor row to S_norm
CwOA   OA     VSS  20f    ; force switches along the string
CwOUT  OUT    VSS  20f    ; sense switches to the pin
.ends switches
