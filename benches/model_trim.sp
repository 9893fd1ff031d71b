bertrim model trim -- follower offset at each trim code
* ============================================================================
* model_trim.sp -- core as a unity-gain follower, code by code
* ============================================================================
.include @HEADER@
.include @NETLIST@
.option noopiter

* supplies, VCM from 500 ohm and IN at VCM through the mixer's 200 ohm
Vvdd    vdd     0       dc {vdd}
Vcm     vcm_src 0       dc {vdd/2}
Rcm     vcm_src vcm     500
Rsrc    vcm_src in      200
Csrc    in      0       1p
Vinp    inp     vcm     dc 0
Cload   out     0       2p

* core with its reference and switches, wired as in the top cell
Xbias   vdd 0 pbias pcas pdac  bias
Xcore   vdd 0 inp inn oa pbias pcas pdac
+       b5 b4 b3 b2 b1 b0 bb5 bb4 bb3 bb2 bb1 bb0 h hb s sb t20 t40 tb20 tb40  core
Xsw     vdd 0 in out oa inn vcm norm normb short shortb rst rstb
+       t5 t10 t20 t40 tb5 tb10 tb20 tb40  switches

* reset mode at gain 10, so OA minus INP is the offset of the unity-gain
* follower
Vnorm   norm    0       dc 0
Vnormb  normb   0       dc {vdd}
Vshort  short   0       dc 0
Vshortb shortb  0       dc {vdd}
Vrst    rst     0       dc {vdd}
Vrstb   rstb    0       dc 0
Vt5     t5      0       dc 0
Vt10    t10     0       dc {vdd}
Vt20    t20     0       dc 0
Vt40    t40     0       dc 0
Vtb5    tb5     0       dc {vdd}
Vtb10   tb10    0       dc 0
Vtb20   tb20    0       dc {vdd}
Vtb40   tb40    0       dc {vdd}

* one code in each window, at the level shifters' output levels
@CODES@

.control
set num_threads=1
save oa inp xcore.trima
tran 1n @STOP@ 0 20n
wrdata @DATA@ v(oa) v(inp) v(xcore.trima)
.endc
.end
