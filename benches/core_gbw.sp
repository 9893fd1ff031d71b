bertrim core_gbw -- open-loop unity-gain frequency of the core
* ============================================================================
* core_gbw.sp -- op-amp unity-gain frequency at the closed-loop load
* ============================================================================
.include ../cells/bias.spice
.include ../cells/switches.spice

* supply and common mode
Vvdd    vdd      0      dc {vdd}
Vcm     vcm_src  0      dc {vdd/2}
Rcm     vcm_src  vcm    500

* mixer IF output at VCM, 200 ohm with 1 pF
Rsrc    vcm_src  in     200
Csrc    in       0      1p

* core at code zero, with its own reference
Xbias   vdd 0 pbias pcas pdac  bias
Xdut    vdd 0 vcm inn oa pbias pcas pdac
+       0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd 0 vdd 0 0 vdd vdd  core

* feedback network in normal mode at gain 10, and the next stage
Xsw     vdd 0 in out oa innf vcm vdd 0 0 vdd 0 vdd
+       0 vdd 0 0 vdd 0 vdd vdd  switches
Cload   out      0      2p

* loop break
* The inductor closes the loop at DC only, so the operating point is the
* closed-loop one, and the capacitor drives INN alone at every frequency
* of the sweep.
Lbreak  innf     inn    1e9
Cdrive  inn      drive  1
Vdrive  drive    0      dc 0 ac 1

.control
op
let oa_dc = v(oa)
let vcm_dc = v(vcm)
if abs(oa_dc - vcm_dc) > 0.3
  echo "ERROR: no closed-loop operating point, OA at $&oa_dc V"
  quit 1
end

ac dec 100 100k 1G
let gain = mag(v(oa)/v(inn))
meas ac ugf_hz when gain=1 fall=1
let gbw_mhz = ugf_hz/1e6
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
