bertrim model trim -- follower offset at each trim code
* ============================================================================
* model_trim.sp -- follower offset of the whole circuit, code by code
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @TOP@
.include @FIXTURE@
.option noopiter

Vsense  outc    out     dc 0
Vloop   inn     innc    dc 0
Vin     in_src  0       dc {vdd/2}

* reset mode, so OUT minus INP is the offset of the unity-gain follower
Vnorm   norm    0       dc 0
Vnormb  normb   0       dc {dvdd}
Vshort  short   0       dc 0
Vshortb shortb  0       dc {dvdd}
Vrst    rst     0       dc {dvdd}
Vrstb   rstb    0       dc 0
Vclk    cmpclk  0       dc 0
Vclkb   cmpclkb 0       dc {dvdd}

* one code in each window
@CODES@

.control
set num_threads=1
save out inp xdut.xcore.trima
tran 1n @STOP@ 0 20n
wrdata @DATA@ v(out) v(inp) v(xdut.xcore.trima)
.endc
.end
