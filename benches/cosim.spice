* ============================================================================
* cosim.spice -- calibration logic, co-simulated, with clock and reset
* ============================================================================
* The bench drives gain1 and gain0 and sets trelease.

* 10 MHz clock and reset, 1 ns edges through 100 ohm
Vclk    clk_src 0       pulse(0 {dvdd} 50n 1n 1n 49n 100n)
Rclk    clk_src clk     100
Vrstn   rstn_src 0      pwl(0 0 {trelease} 0 {trelease+1n} {dvdd})
Rrstn   rstn_src rstn   100

* logic, co-simulated; vectors run from the wrapper's MSB
Ain     [gain1 gain0 cmpout rstn clk] [d_gain1 d_gain0 d_cmp d_rstn d_clk] into_logic
.model  into_logic adc_bridge(in_low={dvdd/2} in_high={dvdd/2})
Actrl   [d_gain1 d_gain0 d_cmp d_rstn d_clk]
+       [d_saturated d_done d_tapb40 d_tap40 d_tapb20 d_tap20 d_tapb10 d_tap10 d_tapb5 d_tap5
+        d_cmpclkb d_cmpclk d_rstb d_rst d_shortb d_short d_normb d_norm
+        d_halfb d_half d_signb d_sign
+        d_trimb5 d_trimb4 d_trimb3 d_trimb2 d_trimb1 d_trimb0
+        d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] bertrim_ctrl
.model  bertrim_ctrl d_cosim simulation="$ROOT/build/cosim/bertrim_ctrl_cosim.so"
Aout    [d_saturated d_done d_tapb40 d_tap40 d_tapb20 d_tap20 d_tapb10 d_tap10 d_tapb5 d_tap5
+        d_cmpclkb d_cmpclk d_rstb d_rst d_shortb d_short d_normb d_norm
+        d_halfb d_half d_signb d_sign
+        d_trimb5 d_trimb4 d_trimb3 d_trimb2 d_trimb1 d_trimb0
+        d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+       [saturated done tapb40 tap40 tapb20 tap20 tapb10 tap10 tapb5 tap5
+        cmpclkb cmpclk rstb rst shortb short normb norm
+        halfb half signb sign
+        trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+        trim5 trim4 trim3 trim2 trim1 trim0] from_logic
.model  from_logic dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
Cdone   done      0     5f
Csat    saturated 0     5f

* ngspice cuts trtol from 7 to 1 wherever an XSPICE model is present, for
* code models that integrate on their own. The bridges and the co-simulation
* integrate nothing, so the analog circuit keeps the default truncation
* control of every other transient bench, which saves about a third of the
* iterations. KLU factors this matrix faster than Sparse.
.option xtrtol=7 klu
