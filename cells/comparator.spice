* ============================================================================
* comparator.spice -- StrongARM comparator with held dvdd output
* ============================================================================
.subckt comparator VDD DVDD VSS INP INN CLK OUT

* tail
XT    TAIL  CLK   VSS   VSS   sg13_hv_nmos  w=2u     l=1u     as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u   ; weak, for a low pair overdrive and more gain ahead of the latch

* input filters
* The pair draws its gate charge at the strobe edge from these local capacitors
* instead of from VCM and OUT. Those two nodes have unequal source impedances,
* and without the filters the kickback alone moved the threshold by several mV.
XRFP  INP   GP    VSS         rppd          w=1u     l=38u                                                 ; 10 kohm, 24 ns with the filter capacitor
XRFN  INN   GN    VSS         rppd          w=1u     l=38u
XCFP  GP    VSS               cap_cmim      w=40u    l=40u                                                 ; 2.4 pF, twice the pair's gate capacitance
XCFN  GN    VSS               cap_cmim      w=40u    l=40u

* input pair
XIP   DP    GP    TAIL  VSS   sg13_hv_nmos  w=64u    l=4u     as=21.76p  ad=21.76p  ps=128.68u  pd=128.68u ; 0.44 mV sigma each, long against the 3 nm length spread
XIN   DN    GN    TAIL  VSS   sg13_hv_nmos  w=64u    l=4u     as=21.76p  ad=21.76p  ps=128.68u  pd=128.68u

* cross-coupled latch
XLNA  XA    XB    DP    VSS   sg13_hv_nmos  w=8u     l=2u     as=2.72p   ad=2.72p   ps=16.68u   pd=16.68u  ; 1.75 mV sigma each, divided by the pair gain
XLNB  XB    XA    DN    VSS   sg13_hv_nmos  w=8u     l=2u     as=2.72p   ad=2.72p   ps=16.68u   pd=16.68u
XLPA  XA    XB    VDD   VDD   sg13_hv_pmos  w=8u     l=2u     as=2.72p   ad=2.72p   ps=16.68u   pd=16.68u
XLPB  XB    XA    VDD   VDD   sg13_hv_pmos  w=8u     l=2u     as=2.72p   ad=2.72p   ps=16.68u   pd=16.68u

* reset
XRA   XA    CLK   VDD   VDD   sg13_hv_pmos  w=1u     l=1.8u   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u   ; long for matching, reset lasts 15 cycles
XRB   XB    CLK   VDD   VDD   sg13_hv_pmos  w=1u     l=1.8u   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u
XRP   DP    CLK   VDD   VDD   sg13_hv_pmos  w=1u     l=1.8u   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u
XRN   DN    CLK   VDD   VDD   sg13_hv_pmos  w=1u     l=1.8u   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u

* latch buffers
* The SR latch loads XA and XB unequally depending on the decision it holds, so
* identical inverters sit in between to keep that state out of the next decision.
XBPA  UP    XA    VDD   VDD   sg13_hv_pmos  w=1u     l=1.8u   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u   ; long for matching, 13 fF on each latch node
XBNA  UP    XA    VSS   VSS   sg13_hv_nmos  w=0.5u   l=1.8u   as=0.17p   ad=0.17p   ps=1.68u    pd=1.68u
XBPB  DOWN  XB    VDD   VDD   sg13_hv_pmos  w=1u     l=1.8u   as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u
XBNB  DOWN  XB    VSS   VSS   sg13_hv_nmos  w=0.5u   l=1.8u   as=0.17p   ad=0.17p   ps=1.68u    pd=1.68u

* SR latch
XQP1  PQ    DOWN  VDD   VDD   sg13_hv_pmos  w=2u     l=0.45u  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
XQP2  Q     QN    PQ    VDD   sg13_hv_pmos  w=2u     l=0.45u  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
XQN1  Q     DOWN  VSS   VSS   sg13_hv_nmos  w=0.5u   l=0.45u  as=0.17p   ad=0.17p   ps=1.68u    pd=1.68u
XQN2  Q     QN    VSS   VSS   sg13_hv_nmos  w=0.5u   l=0.45u  as=0.17p   ad=0.17p   ps=1.68u    pd=1.68u
XNP1  PQN   UP    VDD   VDD   sg13_hv_pmos  w=2u     l=0.45u  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
XNP2  QN    Q     PQN   VDD   sg13_hv_pmos  w=2u     l=0.45u  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
XNN1  QN    UP    VSS   VSS   sg13_hv_nmos  w=0.5u   l=0.45u  as=0.17p   ad=0.17p   ps=1.68u    pd=1.68u
XNN2  QN    Q     VSS   VSS   sg13_hv_nmos  w=0.5u   l=0.45u  as=0.17p   ad=0.17p   ps=1.68u    pd=1.68u

* output stage on dvdd
* The first inverter takes a vdd-level gate, and its PMOS is simply off while Q is high.
XOP1  OB    Q     DVDD  DVDD  sg13_hv_pmos  w=2u     l=0.45u  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
XON1  OB    Q     VSS   VSS   sg13_hv_nmos  w=1u     l=0.45u  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u
XOP2  OUT   OB    DVDD  DVDD  sg13_hv_pmos  w=2u     l=0.45u  as=0.68p   ad=0.68p   ps=4.68u    pd=4.68u
XON2  OUT   OB    VSS   VSS   sg13_hv_nmos  w=1u     l=0.45u  as=0.34p   ad=0.34p   ps=2.68u    pd=2.68u
.ends comparator
