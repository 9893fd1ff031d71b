* ============================================================================
* loop_break.spice -- amplifier loop broken at the op-amp output
* ============================================================================
.include ../cells/amplifier.spice
.include sources.spice

* ----------------------------------------------------------------------------
* loop copy
* ----------------------------------------------------------------------------
* The loop closes inside the amplifier level, so its blocks are placed here as
* that level places them, on the source, common mode and load of
* sources.spice, and the loop is broken at the op-amp output. The level
* shifters only hold static switch controls here, so the gates are tied to
* the rails they would drive.

* source EMF at VCM
Vin     in_src   0      dc {vdd/2+vcm_shift}

* blocks, code 0, mode switches from the deck's loop_norm and loop_rst, the
* tap from its loop_gain
Xbiasl  vdd 0 pbiasl pcasl pdacl  bias
Xcorel  vdd 0 vcm innl oal pbiasl pcasl pdacl
+       0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd 0 vdd t20l t40l tb20l tb40l  core
Vnorml  norml    0      {vdd*loop_norm}
Vnormbl normbl   0      {vdd*(1-loop_norm)}
Vrstl   rstl     0      {vdd*loop_rst}
Vrstbl  rstbl    0      {vdd*(1-loop_rst)}
Vt5l    t5l      0      {vdd*(loop_gain==5)}
Vt10l   t10l     0      {vdd*(loop_gain==10)}
Vt20l   t20l     0      {vdd*(loop_gain==20)}
Vt40l   t40l     0      {vdd*(loop_gain==40)}
Vtb5l   tb5l     0      {vdd*(loop_gain!=5)}
Vtb10l  tb10l    0      {vdd*(loop_gain!=10)}
Vtb20l  tb20l    0      {vdd*(loop_gain!=20)}
Vtb40l  tb40l    0      {vdd*(loop_gain!=40)}
Xswl    vdd 0 in out oabl innl vcm norml normbl 0 vdd rstl rstbl
+       t5l t10l t20l t40l tb5l tb10l tb20l tb40l  switches
Xcmpl   vdd dvdd 0 oabl vcm 0 cmpout  comparator

* wire loads of the top cell; those on the static controls drop out
CwOAl   oabl     0      40f
CwOUTl  out      0      20f
CwINNl  innl     0      10f
CwVCMl  vcm      0      40f

* probe, op-amp output on oal, loop load on oabl
Vprobe  oal      oabl   dc 0 ac 0
Iprobe  0        oal    dc 0 ac 0
