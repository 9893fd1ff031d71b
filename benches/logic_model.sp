bertrim logic -- bertrim_ctrl searching the trim code of the behavioural model
* ============================================================================
* logic_model.sp -- bertrim_ctrl around the behavioural model
* ============================================================================
* One case of the logic bench. benches/logic.py writes case.spice beside a
* copy of this deck and fills in $ROOT.
.include case.spice

* supplies and common mode, 500 ohm source
Vvdd    vdd     0       dc {vdd}
Vdvdd   dvdd    0       dc {dvdd}
Vcm     vcm_src 0       dc {vdd/2}
Rcm     vcm_src vcm     500

* mixer IF output at VCM, 200 ohm with 1 pF
Vin     in_src  0       dc {vdd/2}
Rsrc    in_src  in      200
Csrc    in      0       1p

* gain-10 network and mode switches at the inverting input
Rin     in      sum     2k
Rf      sum     out     20k
Nnorm   sum     inn     norm    0       switch_model
Nshort  vcm     inn     short   0       switch_model
Nrst    out     inn     rst     0       switch_model
.model  switch_model bertrim_switch ron=400
Cinn    inn     0       0.3p

* op-amp with the trim DAC, offset and DAC scale from the case
Ncore   vdd 0 vcm inn out trim5 trim4 trim3 trim2 trim1 trim0 sign half  opamp_model
.model  opamp_model bertrim_opamp vos={vos} gm1={gm1} iunit={iunit} i1max={i1max}
Cload   out     0       2p

* decision comparator, OUT against VCM
Ncmp    out     vcm     cmpout  dvdd    0       comparator_model
.model  comparator_model bertrim_cmp vos={cmp_vos}
Ccmpout cmpout  0       5f

* 10 MHz clock and rst_n, 1 ns edges through 100 ohm
* The second low pulse of rst_n lies beyond the stop time unless the case
* resets the logic during the run.
Vclk    clk_src 0       pulse(0 {dvdd} {period/2} 1n 1n {period/2-1n} {period})
Rclk    clk_src clk     100
Vrstn   rstn_src 0      pwl(0 0 {trelease} 0 {trelease+1n} {dvdd}
+                           {tlow} {dvdd} {tlow+1n} 0 {trestart} 0 {trestart+1n} {dvdd})
Rrstn   rstn_src rstn   100
Cclk    clk     0       5f
Crstn   rstn    0       5f

* GAIN pins, driven by Vgain1 and Vgain0 of case.spice
Rgain1  gain1_src gain1 100
Rgain0  gain0_src gain0 100
Cgain1  gain1   0       5f
Cgain0  gain0   0       5f

* logic, co-simulated; vectors run from the wrapper's MSB
Ain     [gain1 gain0 cmpout rstn clk] [d_gain1 d_gain0 d_cmp d_rstn d_clk] into_logic
.model  into_logic adc_bridge(in_low={dvdd/2} in_high={dvdd/2})
Actrl   [d_gain1 d_gain0 d_cmp d_rstn d_clk]
+       [d_saturated d_done d_tapb40 d_tap40 d_tapb20 d_tap20 d_tapb10 d_tap10
+        d_tapb5 d_tap5 d_cmpclkb d_cmpclk d_rstb d_rst d_shortb d_short d_normb d_norm
+        d_halfb d_half d_signb d_sign
+        d_trimb5 d_trimb4 d_trimb3 d_trimb2 d_trimb1 d_trimb0
+        d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] bertrim_ctrl
.model  bertrim_ctrl d_cosim simulation="$ROOT/build/cosim/bertrim_ctrl_cosim.so"
Aout    [d_saturated d_done d_tapb40 d_tap40 d_tapb20 d_tap20 d_tapb10 d_tap10
+        d_tapb5 d_tap5 d_cmpclkb d_cmpclk d_rstb d_rst d_shortb d_short d_normb d_norm
+        d_halfb d_half d_signb d_sign
+        d_trimb5 d_trimb4 d_trimb3 d_trimb2 d_trimb1 d_trimb0
+        d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+       [saturated done tapb40 tap40 tapb20 tap20 tapb10 tap10
+        tapb5 tap5 cmpclkb cmpclk rstb rst shortb short normb norm
+        halfb half signb sign
+        trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+        trim5 trim4 trim3 trim2 trim1 trim0] from_logic
.model  from_logic dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
Cdone   done    0       5f

.tran 1n {tstop} 0 20n

.control
pre_osdi $ROOT/build/model/bertrim.osdi
set num_threads=1
save rstn gain1 gain0 done saturated norm short rst half cmpclk sign trim5 trim4 trim3 trim2 trim1 trim0 tap5 tapb5 tap10 tapb10 tap20 tapb20 tap40 tapb40
run

* every point of the run, judged by the driver
set wr_singlescale
set wr_vecnames
wrdata logic_waves.txt v(rstn) v(gain1) v(gain0) v(done) v(saturated) v(norm) v(short) v(rst) v(half) v(cmpclk) v(sign) v(trim5) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(tap5) v(tapb5) v(tap10) v(tapb10) v(tap20) v(tapb20) v(tap40) v(tapb40)
.endc
.end
