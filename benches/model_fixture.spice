* ============================================================================
* model_fixture.spice -- source, load and switches around the model
* ============================================================================
* supplies and common mode, 500 ohm source
Vvdd    vdd     0       dc {vdd}
Vdvdd   dvdd    0       dc {dvdd}
Vcm     vcm_src 0       dc {vdd/2}
Rcm     vcm_src vcm     500

* mixer IF output, 200 ohm with 1 pF
Rsrc    in_src  in      200
Csrc    in      0       1p

* op-amp non-inverting input, tied to VCM
Vinp    inp     vcm     dc 0

* input network and mode switches at the inverting input
Rin     in      sum     2k
Nnorm   sum     inn     norm    0  switch
Nshort  vcm     inn     short   0  switch
Nrst    oa      inn     rst     0  switch
Cinn    inn     0       0.3p

* gain-10 tap, its force and sense gates on TAP10, which the logic turns off
* from the release to done
Rf      sum     tap     20k
Nforce  oa      tap     tap10   0  force
Nsense  tap     out     tap10   0  sense

* op-amp with its trim DAC, and the comparator on its output against VCM
Ncore   vdd 0 inp inn oa trim5 trim4 trim3 trim2 trim1 trim0 sign half  opamp
Ncmp    oa vcm cmpout dvdd 0  comparator

* next stage
Cload   out     0       2p
Ccmpout cmpout  0       5f

.model opamp bertrim_opamp
+ gm1={gm1} r1={r1} c1={c1} cc={cc} rz={rz} gm2={gm2} r2={r2} cout={cout}
+ iunit={iunit} e5={e5} e4={e4} e3={e3} e2={e2} e1={e1} e0={e0} eh={eh}
+ vos={vos} vlogic={dvdd/2}
.model switch bertrim_switch vlogic={dvdd/2}
.model force bertrim_switch vlogic={dvdd/2} ron=136
.model sense bertrim_switch vlogic={dvdd/2} ron=100
.model comparator bertrim_cmp vos={cmp_vos}
