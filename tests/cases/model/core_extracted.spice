* The cells of bench model
* core, extracted by Magic
.subckt core VDD VSS INP INN OUT PBIAS PCAS PDAC
X0 net_26 PCAS xdac_g4 VDD sg13_hv_pmos ad=0.34p pd=2.68u as=0.34p ps=2.68u w=1u l=0.5u
X19 xopamp_nz OUT cap_cmim l=13.4u w=13.4u
X20 xopamp_nz OUT cap_cmim l=13.4u w=13.4u
X21 xopamp_na OUT cap_cmim l=13.4u w=13.4u
X22 xopamp_nb OUT cap_cmim l=13.4u w=13.4u
X23 xopamp_nb OUT cap_cmim l=13.4u w=13.4u
X24 xopamp_nb OUT cap_cmim l=13.4u w=13.4u
X25 OUT OUT cap_cmim l=3.32u w=13.4u
X26 xopamp_pc7 VDD cap_cmim l=26u w=26u
X219 xopamp_nz trima VSS rppd l=8u w=1u b=0
Cw0 B0 B1 1.064e-17
.ends core
* bias
.subckt bias VDD VSS PBIAS PCAS PDAC
XRT NT VSS VSS rppd w=0.5u l=1180u
.ends bias
