* ============================================================================
* trimdac.spice -- sign-magnitude current-steering trim DAC
* ============================================================================
.subckt trimdac VDD VSS PDAC PCAS B5 B4 B3 B2 B1 B0 BB5 BB4 BB3 BB2 BB1 BB0
+ H HB S SB TRIMA TRIMB

* ----------------------------------------------------------------------------
* unit sources
* ----------------------------------------------------------------------------
* Every unit is its own instance so that it draws its own mismatch. Do not
* fold a group into one line with m, which would share a single draw.

* group 5, 32 units
XP5_01   s5_01  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; W/L 1/4: 1.7 % sigma at 0.17 uA (seeded model bench, tt)
XC5_01   G5     PCAS  s5_01  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; full current down to 1.05 V of PCAS headroom
XP5_02   s5_02  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_02   G5     PCAS  s5_02  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_03   s5_03  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_03   G5     PCAS  s5_03  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_04   s5_04  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_04   G5     PCAS  s5_04  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_05   s5_05  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_05   G5     PCAS  s5_05  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_06   s5_06  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_06   G5     PCAS  s5_06  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_07   s5_07  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_07   G5     PCAS  s5_07  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_08   s5_08  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_08   G5     PCAS  s5_08  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_09   s5_09  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_09   G5     PCAS  s5_09  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_10   s5_10  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_10   G5     PCAS  s5_10  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_11   s5_11  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_11   G5     PCAS  s5_11  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_12   s5_12  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_12   G5     PCAS  s5_12  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_13   s5_13  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_13   G5     PCAS  s5_13  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_14   s5_14  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_14   G5     PCAS  s5_14  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_15   s5_15  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_15   G5     PCAS  s5_15  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_16   s5_16  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_16   G5     PCAS  s5_16  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_17   s5_17  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_17   G5     PCAS  s5_17  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_18   s5_18  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_18   G5     PCAS  s5_18  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_19   s5_19  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_19   G5     PCAS  s5_19  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_20   s5_20  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_20   G5     PCAS  s5_20  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_21   s5_21  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_21   G5     PCAS  s5_21  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_22   s5_22  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_22   G5     PCAS  s5_22  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_23   s5_23  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_23   G5     PCAS  s5_23  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_24   s5_24  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_24   G5     PCAS  s5_24  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_25   s5_25  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_25   G5     PCAS  s5_25  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_26   s5_26  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_26   G5     PCAS  s5_26  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_27   s5_27  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_27   G5     PCAS  s5_27  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_28   s5_28  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_28   G5     PCAS  s5_28  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_29   s5_29  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_29   G5     PCAS  s5_29  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_30   s5_30  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_30   G5     PCAS  s5_30  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_31   s5_31  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_31   G5     PCAS  s5_31  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP5_32   s5_32  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC5_32   G5     PCAS  s5_32  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* group 4, 16 units
XP4_01   s4_01  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_01   G4     PCAS  s4_01  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_02   s4_02  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_02   G4     PCAS  s4_02  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_03   s4_03  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_03   G4     PCAS  s4_03  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_04   s4_04  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_04   G4     PCAS  s4_04  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_05   s4_05  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_05   G4     PCAS  s4_05  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_06   s4_06  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_06   G4     PCAS  s4_06  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_07   s4_07  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_07   G4     PCAS  s4_07  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_08   s4_08  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_08   G4     PCAS  s4_08  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_09   s4_09  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_09   G4     PCAS  s4_09  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_10   s4_10  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_10   G4     PCAS  s4_10  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_11   s4_11  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_11   G4     PCAS  s4_11  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_12   s4_12  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_12   G4     PCAS  s4_12  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_13   s4_13  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_13   G4     PCAS  s4_13  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_14   s4_14  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_14   G4     PCAS  s4_14  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_15   s4_15  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_15   G4     PCAS  s4_15  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP4_16   s4_16  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC4_16   G4     PCAS  s4_16  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* group 3, 8 units
XP3_01   s3_01  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_01   G3     PCAS  s3_01  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_02   s3_02  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_02   G3     PCAS  s3_02  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_03   s3_03  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_03   G3     PCAS  s3_03  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_04   s3_04  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_04   G3     PCAS  s3_04  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_05   s3_05  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_05   G3     PCAS  s3_05  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_06   s3_06  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_06   G3     PCAS  s3_06  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_07   s3_07  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_07   G3     PCAS  s3_07  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP3_08   s3_08  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC3_08   G3     PCAS  s3_08  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* group 2, 4 units
XP2_01   s2_01  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2_01   G2     PCAS  s2_01  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_02   s2_02  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2_02   G2     PCAS  s2_02  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_03   s2_03  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2_03   G2     PCAS  s2_03  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP2_04   s2_04  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC2_04   G2     PCAS  s2_04  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* group 1, 2 units
XP1_01   s1_01  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1_01   G1     PCAS  s1_01  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XP1_02   s1_02  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC1_02   G1     PCAS  s1_02  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* group 0, 1 unit
XP0_01   s0_01  PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u
XC0_01   G0     PCAS  s0_01  VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* half-unit test cell
* Two unit devices in series act as one of length 8u, so the cell carries half
* a unit and averages two independent draws.
XPH_1    h1     PDAC  VDD    VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; upper unit, 0.499 of a unit at tt
XPH_2    h2     PDAC  h1     VDD  sg13_hv_pmos  w=1u   l=4u    as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; lower unit
XCH      GH     PCAS  h2     VDD  sg13_hv_pmos  w=1u   l=0.5u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* steering
* ----------------------------------------------------------------------------
* The switch wells sit at VDD, so the on switches run in weak inversion and the
* group nodes ride 0.3 to 0.8 V above TRIMA. The cascodes absorb it.

* groups, to the bus when B is high, else to VSS
XS5      BUS    BB5   G5     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; settles to 1e-4 LSB within 100 ns
XD5      VSS    B5    G5     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS4      BUS    BB4   G4     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD4      VSS    B4    G4     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS3      BUS    BB3   G3     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD3      VSS    B3    G3     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS2      BUS    BB2   G2     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD2      VSS    B2    G2     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS1      BUS    BB1   G1     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD1      VSS    B1    G1     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XS0      BUS    BB0   G0     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XD0      VSS    B0    G0     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSH      BUS    HB    GH     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDH      VSS    H     GH     VDD  sg13_hv_pmos  w=1u   l=0.4u  as=0.34p ad=0.34p ps=2.68u pd=2.68u

* sign, bus to TRIMA when S is high
XSA      TRIMA  SB    BUS    VDD  sg13_hv_pmos  w=2u   l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 10.7 uA full scale at tt, bus under 1.7 V
XSB      TRIMB  S     BUS    VDD  sg13_hv_pmos  w=2u   l=0.4u  as=0.68p ad=0.68p ps=4.68u pd=4.68u

.ends trimdac
