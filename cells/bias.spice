* ============================================================================
* bias.spice -- constant-gm reference with cascode and trim DAC bias
* ============================================================================
.subckt bias VDD VSS PBIAS PCAS PDAC

* beta multiplier
XMN1   NB     NB     VSS    VSS   sg13_hv_nmos  w=10u    l=2u    as=3.4p    ad=3.4p    ps=20.68u   pd=20.68u    ; reference unit, 20 uA at tt
XMN2   PBIAS  NB     NR     VSS   sg13_hv_nmos  w=80u    l=2u    as=27.2p   ad=27.2p   ps=160.68u  pd=160.68u   ; eight units against XMN1
XRS    NR     VSS    VSS          rppd          w=1u     l=32u                                                  ; 8.3 kohm sets the reference current
XMP1   PBIAS  PBIAS  VDD    VDD   sg13_hv_pmos  w=20u    l=2u    as=6.8p    ad=6.8p    ps=40.68u   pd=40.68u    ; PBIAS unit, Vdsat 0.27 V at tt
XMP2   NB     PBIAS  VDD    VDD   sg13_hv_pmos  w=20u    l=2u    as=6.8p    ad=6.8p    ps=40.68u   pd=40.68u    ; 1:1 mirror of XMP1

* start-up
XMS1   NS     VSS    VDD    VDD   sg13_hv_pmos  w=1u     l=50u   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u     ; weak pull-up, 1.7 uA
XMS2   NS     NB     VSS    VSS   sg13_hv_nmos  w=10u    l=1u    as=3.4p    ad=3.4p    ps=20.68u   pd=20.68u    ; holds NS low once NB is up
XMS3   PBIAS  NS     NB     VSS   sg13_hv_nmos  w=1u     l=1u    as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u     ; kick from PBIAS into NB

* cascode bias
* XMP3 runs at the current density of the tail cascode, so the drop across XRC
* is the drain-source voltage left to every lower device under PCAS.
XMN3   PCAS   NB     VSS    VSS   sg13_hv_nmos  w=1.25u  l=2u    as=0.425p  ad=0.425p  ps=3.18u    pd=3.18u     ; an eighth of a unit, 2.8 uA
XRC    VDD    NC     VSS          rppd          w=0.5u   l=270u                                                 ; 140 kohm, 0.4 V under the cascodes
XMP3   PCAS   PCAS   NC     VDD   sg13_hv_pmos  w=1.25u  l=1u    as=0.425p  ad=0.425p  ps=3.18u    pd=3.18u     ; 2 uA per um, as XM5C of the op-amp

* trim DAC reference
* PDAC sums a PTAT share and a CTAT share, weighted so that the trim LSB
* follows the input pair's gm over temperature instead of rising with it.
* The diode is as large as the array (64 units against 63), so the noise of
* the reference reaches the DAC output at unity gain. Both shares are scaled
* with it, which keeps the unit current. An RC filter on PDAC strong enough
* to do the same does not settle before the first trial.
XMN4   PDAC   NB     VSS    VSS   sg13_hv_nmos  w=1u     l=12u   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u  m=8   ; PTAT share, 2.6 uA at tt
XMP4   PDAC   PDAC   VDD    VDD   sg13_hv_pmos  w=1u     l=4u    as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u  m=64  ; 64 DAC units, 10.8 uA at tt

* CTAT share
* XMN6 servoes NT to the gate-source voltage of XMN5, so XRT carries the CTAT
* current. XCT makes ND the dominant pole of that loop.
XMP5   ND     PBIAS  VDD    VDD   sg13_hv_pmos  w=1u     l=2u    as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u     ; 1 uA into XMN5 at tt
XMN5   ND     NT     VSS    VSS   sg13_hv_nmos  w=10u    l=2u    as=3.4p    ad=3.4p    ps=20.68u   pd=20.68u    ; VGS 0.61 V at tt, -0.8 mV/C
XMN6   PDAC   ND     NT     VSS   sg13_hv_nmos  w=4u     l=1u    as=1.36p   ad=1.36p   ps=8.68u    pd=8.68u  m=8   ; follower into XRT, drain on PDAC
XRT    NT     VSS    VSS          rppd          w=0.5u   l=147.25u                                              ; 75 kohm, CTAT share 8.2 uA at tt
XCT    ND     VSS                 cap_cmim      w=18u    l=18u                                                  ; 0.5 pF, 88 deg of loop margin or more

* wire load estimates
CwPBIAS  PBIAS  VSS  30f    ; to the op-amp tail and output source
CwPCAS   PCAS   VSS  40f    ; to the tail cascode and the DAC array
.ends bias
