bertrim model cal -- calibration loop of the model with the search logic
* ============================================================================
* model_cal.sp -- one draw: supply on, search, residual and gain
* ============================================================================
@PARAMS@
.include @FIXTURE@

* timing: release at 1 us, 132 cycles of search, then a 10 mV step for the gain
.param trelease=1u tsettle=15u tstep=16u tstop=17.5u
.csparam trelease={trelease} tsettle={tsettle} tstep={tstep} tstop={tstop} dvdd={dvdd}

* source EMF at VCM, then the step
Vin     in_src  0       dc {vdd/2} pwl(0 {vdd/2} {tstep} {vdd/2} {tstep+2n} {vdd/2+10m})

* 10 MHz clock and reset, 1 ns edges through 100 ohm
Vclk    clk_src 0       pulse(0 {dvdd} 50n 1n 1n 49n 100n)
Rclk    clk_src clk     100
Vrstn   rstn_src 0      pwl(0 0 {trelease} 0 {trelease+1n} {dvdd})
Rrstn   rstn_src rstn   100

* GAIN pins at 01, the specification's gain of 10
Vgain1  gain1   0       dc 0
Vgain0  gain0   0       dc {dvdd}

* search logic, co-simulated; vectors run from the wrapper's MSB
Ain     [gain1 gain0 cmpout rstn clk] [d_gain1 d_gain0 d_cmp d_rstn d_clk] into_logic
.model  into_logic adc_bridge(in_low={dvdd/2} in_high={dvdd/2})
Actrl   [d_gain1 d_gain0 d_cmp d_rstn d_clk]
+       [d_saturated d_done d_tapb40 d_tap40 d_tapb20 d_tap20 d_tapb10 d_tap10
+        d_tapb5 d_tap5 d_cmpclkb d_cmpclk d_rstb d_rst d_shortb d_short d_normb d_norm
+        d_halfb d_half d_signb d_sign
+        d_trimb5 d_trimb4 d_trimb3 d_trimb2 d_trimb1 d_trimb0
+        d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] bertrim_ctrl
.model  bertrim_ctrl d_cosim simulation="@COSIM@"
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
pre_osdi @OSDI@
set num_threads=1
save out vcm in done sign trim5 trim4 trim3 trim2 trim1 trim0
run

* residual after calibration, then the gain from the IN pin
let to_post = tstep - 0.1u
let from_step = tstop - 0.5u
meas tran out_post avg v(out) from=$&tsettle to=$&to_post
meas tran vcm_post avg v(vcm) from=$&tsettle to=$&to_post
meas tran in_post  avg v(in)  from=$&tsettle to=$&to_post
meas tran out_step avg v(out) from=$&from_step to=$&tstop
meas tran in_step  avg v(in)  from=$&from_step to=$&tstop

* search end and final code
let threshold = dvdd / 2
meas tran t_done   when v(done)=$&threshold rise=1
meas tran done_end find v(done)  at=$&to_post
meas tran sign_end find v(sign)  at=$&to_post
meas tran bit5     find v(trim5) at=$&to_post
meas tran bit4     find v(trim4) at=$&to_post
meas tran bit3     find v(trim3) at=$&to_post
meas tran bit2     find v(trim2) at=$&to_post
meas tran bit1     find v(trim1) at=$&to_post
meas tran bit0     find v(trim0) at=$&to_post

let gain = (out_step - out_post) / (in_step - in_post)
let residual_mv = 1000 * (out_post - vcm_post) / abs(gain)
let done_us = 1e6 * t_done
let done_level = done_end / dvdd
let magnitude = 32*(bit5 gt threshold) + 16*(bit4 gt threshold) + 8*(bit3 gt threshold) + 4*(bit2 gt threshold) + 2*(bit1 gt threshold) + (bit0 gt threshold)
let code = magnitude * (2*(sign_end gt threshold) - 1)
echo "residual_mv = $&residual_mv"
echo "gain = $&gain"
echo "done_us = $&done_us"
echo "done_level = $&done_level"
echo "code = $&code"
.endc
.end
