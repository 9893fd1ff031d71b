bertrim calibrate -- whole circuit, start-up calibration with the logic
* ============================================================================
* calibrate.sp -- whole circuit, supply ramp to calibrated offset
* ============================================================================
.include fixture.spice

* timing: the own offset is read before the test offset goes on, then the
* release follows the start-up (0.9 us at worst) and 132 cycles of search
.param ramp=1 tramp=1u
.param tpre=2u trelease=2.5u
.param tsettle={trelease+14u} tstep={trelease+15u} tstop={trelease+16.5u}

* test offset on INP
* The search must end at the major carry in every run, so INP is moved by 31.5
* LSB of the corner (trim bench) less the amplifier's own offset, read in normal
* mode before the release. The sign differs between the corners.
.param lsb_nominal={vdd < 3.2 ? 0.2756m : (vdd > 3.4 ? 0.2685m : 0.2759m)}
.param carry_side={vdd < 3.2 ? -1 : 1}
.param noise_gain={1 + 20k/2.2k}

* source EMF at VCM, then a 10 mV step for the gain
Vin     in_src  0       dc {vdd/2} pwl(0 0 {tramp} {vdd/2} {tstep} {vdd/2} {tstep+2n} {vdd/2+10m})

* 10 MHz clock and reset, 1 ns edges through 100 ohm
Vclk    clk_src 0       pulse(0 {dvdd} 50n 1n 1n 49n 100n)
Rclk    clk_src clk     100
Vrstn   rstn_src 0      pwl(0 0 {trelease} 0 {trelease+1n} {dvdd})
Rrstn   rstn_src rstn   100

* logic, co-simulated; vectors run from the wrapper's MSB
Ain     [cmpout rstn clk] [d_cmp d_rstn d_clk] into_logic
.model  into_logic adc_bridge(in_low={dvdd/2} in_high={dvdd/2})
Asar    [d_cmp d_rstn d_clk]
+       [d_done d_cmpclkb d_cmpclk d_rstb d_rst d_shortb d_short d_normb d_norm
+        d_halfb d_half d_signb d_sign
+        d_trimb5 d_trimb4 d_trimb3 d_trimb2 d_trimb1 d_trimb0
+        d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0] sar_cal
.model  sar_cal d_cosim simulation="$ROOT/build/cosim/sar_cal_cosim.so"
Aout    [d_done d_cmpclkb d_cmpclk d_rstb d_rst d_shortb d_short d_normb d_norm
+        d_halfb d_half d_signb d_sign
+        d_trimb5 d_trimb4 d_trimb3 d_trimb2 d_trimb1 d_trimb0
+        d_trim5 d_trim4 d_trim3 d_trim2 d_trim1 d_trim0]
+       [done cmpclkb cmpclk rstb rst shortb short normb norm
+        halfb half signb sign
+        trimb5 trimb4 trimb3 trimb2 trimb1 trimb0
+        trim5 trim4 trim3 trim2 trim1 trim0] from_logic
.model  from_logic dac_bridge(out_low=0 out_high={dvdd} t_rise=1n t_fall=1n)
Cdone   done    0       5f

.tran 1n {tstop} 0 20n

.csparam tpre={tpre} trelease={trelease} tsettle={tsettle} tstep={tstep} tstop={tstop}
.csparam lsb_nominal={lsb_nominal} carry_side={carry_side} noise_gain={noise_gain}

.control
save out vcm inp in dvdd done rstn sign trim5 trim4 trim3 trim2 trim1 trim0

* own offset, code zero in normal mode and INP at VCM
stop when time > $&tpre
run
let from_pre = tpre - 0.5u
meas tran out_pre  avg v(out)  from=$&from_pre to=$&tpre
meas tran vcm_pre  avg v(vcm)  from=$&from_pre to=$&tpre
let own_offset = (out_pre - vcm_pre) / noise_gain
let test_offset = carry_side * 31.5 * lsb_nominal - own_offset
alter vinp dc = $&test_offset
delete all
resume

* offset after trim, then the gain from the IN pin
let to_post = tstep - 0.1u
let from_step = tstop - 0.5u
meas tran out_post avg v(out)  from=$&tsettle to=$&to_post
meas tran vcm_post avg v(vcm)  from=$&tsettle to=$&to_post
meas tran in_post  avg v(in)   from=$&tsettle to=$&to_post
meas tran inp_post avg v(inp)  from=$&tsettle to=$&to_post
meas tran out_step avg v(out)  from=$&from_step to=$&tstop
meas tran in_step  avg v(in)   from=$&from_step to=$&tstop

* search time and final code
meas tran dvdd_end  find v(dvdd)  at=$&to_post
let threshold = dvdd_end / 2
meas tran t_release when v(rstn)=$&threshold rise=1
meas tran t_done    when v(done)=$&threshold rise=1
meas tran sign_end  find v(sign)  at=$&to_post
meas tran bit5      find v(trim5) at=$&to_post
meas tran bit4      find v(trim4) at=$&to_post
meas tran bit3      find v(trim3) at=$&to_post
meas tran bit2      find v(trim2) at=$&to_post
meas tran bit1      find v(trim1) at=$&to_post
meas tran bit0      find v(trim0) at=$&to_post

* A breakpoint that never fired would leave INP at VCM for the whole search.
if abs(inp_post - vcm_post - test_offset) > 1u
  echo "ERROR: test offset not applied before the search"
  quit 1
end

let gain = (out_step - out_post) / (in_step - in_post)
let gain_db = 20 * log10(abs(gain))
let test_offset_mv = 1000 * test_offset
let offset_pre_mv = 1000 * abs(out_pre - vcm_pre) / abs(gain)
let offset_mv = 1000 * abs(out_post - vcm_post) / abs(gain)
let cycles = (t_done - t_release) / 100n
let magnitude = 32*(bit5 gt threshold) + 16*(bit4 gt threshold) + 8*(bit3 gt threshold) + 4*(bit2 gt threshold) + 2*(bit1 gt threshold) + (bit0 gt threshold)
let code = magnitude * (2*(sign_end gt threshold) - 1)
echo "test_offset_mv = $&test_offset_mv"
echo "offset_pre_mv = $&offset_pre_mv"
echo "offset_mv = $&offset_mv"
echo "gain_db = $&gain_db"
echo "cycles = $&cycles"
echo "code = $&code"
.endc
.end
