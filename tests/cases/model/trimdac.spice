* ============================================================================
* trimdac.spice -- two groups and the half cell for the unit copy
* ============================================================================
.subckt trimdac VDD VSS PDAC PCAS B1 B0 BB1 BB0 H HB S SB TRIMA TRIMB
XP1_01   s1_01  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u   ; unit
XC1_01   G1     PCAS  s1_01  VDD  sg13_hv_pmos  w=1u   l=0.5u
XP1_02   s1_02  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u
XC1_02   G1     PCAS  s1_02  VDD  sg13_hv_pmos  w=1u   l=0.5u
XP0_01   s0_01  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u
XC0_01   G0     PCAS  s0_01  VDD  sg13_hv_pmos  w=1u   l=0.5u
XPH_1    h1     PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u
XPH_2    h2     PDAC  h1     VDD  sg13_hv_pmos  w=1u   l=4u
XCH      GH     PCAS  h2     VDD  sg13_hv_pmos  w=1u   l=0.5u
XS1      BUS    BB1   G1     VDD  sg13_hv_pmos  w=1u   l=0.4u
XSA      TRIMA  SB    BUS    VDD  sg13_hv_pmos  w=2u   l=0.4u
.ends trimdac
