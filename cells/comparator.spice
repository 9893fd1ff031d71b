* ============================================================================
* comparator.spice -- StrongARM comparator with held dvdd output
* ============================================================================
.subckt comparator VDD DVDD VSS INP INN CLK OUT

* tail
XT    TAIL  CLK   VSS   VSS   sg13_hv_nmos  w=4u    l=0.45u  as=1.36p ad=1.36p ps=8.68u  pd=8.68u        ; 1 mV decided within 2.4 ns at every corner

* input filters
* The pair draws its gate charge at the strobe edge from these local capacitors
* instead of from VCM and OUT. Those two nodes have unequal source impedances,
* and without the filters the kickback alone moved the threshold by several mV.
XRFP  INP   GP    VSS         rppd          w=1u    l=38u                                                ; 10 kohm, 5 ns with the filter capacitor
XRFN  INN   GN    VSS         rppd          w=1u    l=38u
XCFP  GP    VSS               cap_cmim      w=18u   l=18u                                                ; 0.49 pF
XCFN  GN    VSS               cap_cmim      w=18u   l=18u

* input pair
XIP   DP    GP    TAIL  VSS   sg13_hv_nmos  w=12u   l=1.5u   as=4.08p ad=4.08p ps=24.68u pd=24.68u       ; 1.6 mV sigma each
XIN   DN    GN    TAIL  VSS   sg13_hv_nmos  w=12u   l=1.5u   as=4.08p ad=4.08p ps=24.68u pd=24.68u

* cross-coupled latch
XLNA  XA    XB    DP    VSS   sg13_hv_nmos  w=4u    l=1u     as=1.36p ad=1.36p ps=8.68u  pd=8.68u        ; long, its mismatch is divided only by the pair gain
XLNB  XB    XA    DN    VSS   sg13_hv_nmos  w=4u    l=1u     as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XLPA  XA    XB    VDD   VDD   sg13_hv_pmos  w=4u    l=1u     as=1.36p ad=1.36p ps=8.68u  pd=8.68u
XLPB  XB    XA    VDD   VDD   sg13_hv_pmos  w=4u    l=1u     as=1.36p ad=1.36p ps=8.68u  pd=8.68u

* reset
XRA   XA    CLK   VDD   VDD   sg13_hv_pmos  w=1u    l=0.45u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XRB   XB    CLK   VDD   VDD   sg13_hv_pmos  w=1u    l=0.45u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XRP   DP    CLK   VDD   VDD   sg13_hv_pmos  w=1u    l=0.45u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XRN   DN    CLK   VDD   VDD   sg13_hv_pmos  w=1u    l=0.45u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u

* latch buffers
* The SR latch loads XA and XB unequally depending on the decision it holds, so
* identical inverters sit in between to keep that state out of the next decision.
XBPA  UP    XA    VDD   VDD   sg13_hv_pmos  w=1u    l=0.45u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u        ; small, a few fF on each latch node
XBNA  UP    XA    VSS   VSS   sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XBPB  DOWN  XB    VDD   VDD   sg13_hv_pmos  w=1u    l=0.45u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XBNB  DOWN  XB    VSS   VSS   sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* SR latch
XQP1  PQ    DOWN  VDD   VDD   sg13_hv_pmos  w=2u    l=0.45u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XQP2  Q     QN    PQ    VDD   sg13_hv_pmos  w=2u    l=0.45u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XQN1  Q     DOWN  VSS   VSS   sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XQN2  Q     QN    VSS   VSS   sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XNP1  PQN   UP    VDD   VDD   sg13_hv_pmos  w=2u    l=0.45u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XNP2  QN    Q     PQN   VDD   sg13_hv_pmos  w=2u    l=0.45u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XNN1  QN    UP    VSS   VSS   sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XNN2  QN    Q     VSS   VSS   sg13_hv_nmos  w=0.5u  l=0.45u  as=0.17p ad=0.17p ps=1.68u  pd=1.68u

* output stage on dvdd
* The first inverter takes a vdd-level gate, and its PMOS is simply off while Q is high.
XOP1  OB    Q     DVDD  DVDD  sg13_hv_pmos  w=2u    l=0.45u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XON1  OB    Q     VSS   VSS   sg13_hv_nmos  w=1u    l=0.45u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XOP2  OUT   OB    DVDD  DVDD  sg13_hv_pmos  w=2u    l=0.45u  as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XON2  OUT   OB    VSS   VSS   sg13_hv_nmos  w=1u    l=0.45u  as=0.34p ad=0.34p ps=2.68u  pd=2.68u
.ends comparator
