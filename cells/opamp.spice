* ============================================================================
* opamp.spice -- two-stage Miller op-amp with trim inputs
* ============================================================================
.subckt opamp VDD VSS INP INN OUT PBIAS PCAS TRIMA TRIMB T20 T40 TB20 TB40

* tail
XM5    TAILL  PBIAS  VDD    VDD    sg13_hv_pmos  w=100u   l=2u    as=34p     ad=34p     ps=200.68u  pd=200.68u   ; five PBIAS units, 100 uA
XM5C   TAIL   PCAS   TAILL  VDD    sg13_hv_pmos  w=50u    l=1u    as=17p     ad=17p     ps=100.68u  pd=100.68u   ; cascode, 0.11 V above saturation at ss_cold

* input pair
* The wells are tied to TAIL to remove body effect, which buys the headroom
* that VCM = 1.5 V leaves at ss_cold.
XM1    TRIMB  INN    TAIL   TAIL   sg13_hv_pmos  w=200u   l=1u    as=68p     ad=68p     ps=400.68u  pd=400.68u   ; gm 0.62 mS at 50 uA
XM2    TRIMA  INP    TAIL   TAIL   sg13_hv_pmos  w=200u   l=1u    as=68p     ad=68p     ps=400.68u  pd=400.68u   ; as XM1

* mirror load
* Its flicker noise goes as I/L^2 at a fixed current, so L is long and the
* width is kept. TRIMA sits 0.48 V higher than with L = 1 um, inside the
* trim units' cascode headroom.
XM3    TRIMB  TRIMB  VSS    VSS    sg13_hv_nmos  w=8u     l=6u    as=2.72p   ad=2.72p   ps=16.68u   pd=16.68u    ; 8.6 nV/rtHz at 10 kHz at the input, ff_hot
XM4    TRIMA  TRIMB  VSS    VSS    sg13_hv_nmos  w=8u     l=6u    as=2.72p   ad=2.72p   ps=16.68u   pd=16.68u    ; as XM3

* second stage
XM6    OUT    TRIMA  VSS    VSS    sg13_hv_nmos  w=24u    l=1u    as=8.16p   ad=8.16p   ps=48.68u   pd=48.68u    ; load density at 18 times the current, Vgs equal to XM4's
XM7    O7     PBIAS  VDD    VDD    sg13_hv_pmos  w=405u   l=1u    as=137.7p  ad=137.7p  ps=810.68u  pd=810.68u   ; 900 uA for gm6 of 1.8 mS and core_gbw at ss_cold
XM7C   OUT    PC7    O7     VDD    sg13_hv_pmos  w=405u   l=0.5u  as=137.7p  ad=137.7p  ps=810.68u  pd=810.68u   ; keeps OUT off PBIAS, which also sets the tail

* cascode bias
* XM7C's gate has a bias of its own. On PCAS, OUT's rail-to-rail steps in
* the search kicked PDAC by 0.89 mV through the DAC units' cascodes.
XMC1   PC7    PC7    VDD    VDD    sg13_hv_pmos  w=2.5u   l=3u    as=0.85p   ad=0.85p   ps=5.68u    pd=5.68u     ; XM7 keeps 0.37 V at ss_cold, 0.15 V above saturation
XMC2   PC7    NH     VSS    VSS    sg13_hv_nmos  w=1.6u   l=6u    as=0.54p   ad=0.54p   ps=4.48u    pd=4.48u     ; five XMH2 units, 10 uA, so PC7 settles from the supply ramp well before the release
XCP7   PC7    VDD                  cap_cmim      w=26u    l=26u                                                    ; 1 pF, holds PC7 against OUT's steps and its 2 MHz swing

* ----------------------------------------------------------------------------
* compensation
* ----------------------------------------------------------------------------
* Six equal units of Cc/6. Two stay on NZ, one comes out at gain 40 and
* three more at gains 20 and 40, so the loop's crossover stays near the
* gain-10 one. The switches sit at the low-swing end, and every tap off (the
* search) leaves the whole Cc in.
XRZ    TRIMA  NZ     VSS           rppd          w=1u     l=8u                                                     ; 2.1 kohm, zero near the output pole
XCF1   NZ     OUT                  cap_cmim      w=13.4u  l=13.4u                                                  ; 0.27 pF each, 1.64 pF in all
XCF2   NZ     OUT                  cap_cmim      w=13.4u  l=13.4u
XCA    NA     OUT                  cap_cmim      w=13.4u  l=13.4u
XCB1   NB     OUT                  cap_cmim      w=13.4u  l=13.4u
XCB2   NB     OUT                  cap_cmim      w=13.4u  l=13.4u
XCB3   NB     OUT                  cap_cmim      w=13.4u  l=13.4u

* part switches
XSA    NZ     TB40   NA     VSS    sg13_hv_nmos  w=10u    l=0.45u  as=3.4p    ad=3.4p    ps=20.68u   pd=20.68u    ; 351 ohm at ss_cold, zero with 0.27 pF at 1.7 GHz
XSB1   NZ     TB20   NBM    VSS    sg13_hv_nmos  w=20u    l=0.45u  as=6.8p    ad=6.8p    ps=40.68u   pd=40.68u    ; two in series, 363 ohm at ss_cold, zero with 0.82 pF at 0.53 GHz
XSB2   NBM    TB40   NB     VSS    sg13_hv_nmos  w=20u    l=0.45u  as=6.8p    ad=6.8p    ps=40.68u   pd=40.68u

* hold of the open parts
* An open part's plate follows OUT through its own capacitance. It is held
* at a replica of TRIMA's level through 0.54 to 0.98 Mohm, so that it draws
* little signal current and dumps little charge into TRIMA when it returns.
XHA    NA     T40    NH     VSS    sg13_hv_nmos  w=0.3u   l=20u    as=0.1p    ad=0.1p    ps=1.28u    pd=1.28u
XHB1   NB     T40    NH     VSS    sg13_hv_nmos  w=0.3u   l=20u    as=0.1p    ad=0.1p    ps=1.28u    pd=1.28u
XHB2   NB     T20    NH     VSS    sg13_hv_nmos  w=0.3u   l=20u    as=0.1p    ad=0.1p    ps=1.28u    pd=1.28u
XMH1   NH     PBIAS  VDD    VDD    sg13_hv_pmos  w=2u     l=2u     as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u     ; 2 uA
XMH2   NH     NH     VSS    VSS    sg13_hv_nmos  w=0.32u  l=6u     as=0.11p   ad=0.11p   ps=1.32u    pd=1.32u     ; XM3 at 1/25 of its current
.ends opamp
