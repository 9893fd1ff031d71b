* ============================================================================
* levelshift.spice -- dvdd to vdd level shifter with buffered outputs
* ============================================================================
.subckt levelshift VDD DVDD VSS D DB Q QB

* pull-downs
* They must overcome the pull-ups with a gate drive of only 1.08 V at ss_cold.
* At 4 um the shifter still switches at dvdd = 0.88 V in that corner.
XN1  XB  D   VSS VSS  sg13_hv_nmos  w=4u    l=0.45u  as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u  ; 4/0.45 against a 0.3/0.45 pull-up
XN2  X   DB  VSS VSS  sg13_hv_nmos  w=4u    l=0.45u  as=1.36p   ad=1.36p   ps=8.68u  pd=8.68u

* cross-coupled pull-ups
XP1  XB  X   VDD VDD  sg13_hv_pmos  w=0.3u  l=0.45u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u  ; weak, the pull-down only has to out-fight it
XP2  X   XB  VDD VDD  sg13_hv_pmos  w=0.3u  l=0.45u  as=0.102p  ad=0.102p  ps=1.28u  pd=1.28u

* output buffers
XN3  Q   XB  VSS VSS  sg13_hv_nmos  w=1u    l=0.45u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u  ; drives 150 fF within 1.7 ns at ss_cold
XP3  Q   XB  VDD VDD  sg13_hv_pmos  w=2u    l=0.45u  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
XN4  QB  X   VSS VSS  sg13_hv_nmos  w=1u    l=0.45u  as=0.34p   ad=0.34p   ps=2.68u  pd=2.68u
XP4  QB  X   VDD VDD  sg13_hv_pmos  w=2u    l=0.45u  as=0.68p   ad=0.68p   ps=4.68u  pd=4.68u
.ends levelshift
