* ============================================================================
* loop_break.spice -- top-cell loop broken at the op-amp output
* ============================================================================
.include fixture.spice
.include controls.spice

Vin     in_src   0  dc {vdd/2}

* ----------------------------------------------------------------------------
* loop copy
* ----------------------------------------------------------------------------
* The loop closes inside the top cell, so the blocks are placed here as the top
* cell places them and the loop is broken at the op-amp output. The fixture's
* own top cell stays in the deck and only shares the supplies and sources.

* source, common mode and load, as in the fixture
Rsrcl   in_src   inl    200
Csrcl   inl      0      1p
Rcml    vcm_src  vcml   500
Vinpl   inpl     vcml   0
Cloadl  outl     0      2p
Ccmpl   cmpoutl  0      5f

* blocks, code 0, mode switches from the deck's loop_norm and loop_rst
Xbiasl  vdd 0 pbiasl pcasl pdacl  bias
Xcorel  vdd 0 inpl innl oal pbiasl pcasl pdacl
+       0 0 0 0 0 0 vdd vdd vdd vdd vdd vdd 0 vdd 0 vdd  core
Vnorml  norml    0      {vdd*loop_norm}
Vnormbl normbl   0      {vdd*(1-loop_norm)}
Vrstl   rstl     0      {vdd*loop_rst}
Vrstbl  rstbl    0      {vdd*(1-loop_rst)}
Xswl    vdd 0 inl outl innl vcml norml normbl 0 vdd rstl rstbl  switches
Xcmpl   vdd dvdd 0 outl vcml 0 cmpoutl  comparator

* wire loads of the top cell; those on the static controls drop out
CwOUTl  outl     0      40f
CwINNl  innl     0      10f
CwVCMl  vcml     0      40f

* probe, op-amp output on oal, loop load on outl
Vprobe  oal      outl   dc 0 ac 0
Iprobe  0        oal    dc 0 ac 0

.control
alter Vprobe acmag=1
alter Iprobe acmag=0
ac dec 100 10k 2G
alter Vprobe acmag=0
alter Iprobe acmag=1
ac dec 100 10k 2G

* Tian's return ratio from the voltage run (ac1) and the current run (ac2)
let loopgain = -1/(1-1/(2*(ac1.i(vprobe)*ac2.v(oal)-ac1.v(oal)*ac2.i(vprobe))+ac1.v(oal)+ac2.i(vprobe)))
let loopdb = db(loopgain)
let loopphase = 180/pi*cph(loopgain)
meas ac fcross when loopdb=0 fall=1
meas ac phase_cross find loopphase at=fcross
let pm_deg = 180 + phase_cross
echo "pm_deg = $&pm_deg"
.endc
