bertrim calibrate -- whole circuit, start-up calibration with the logic
* ============================================================================
* calibrate.sp -- whole circuit, supply ramp to calibrated offset
* ============================================================================
.include fixture_inp.spice

* ----------------------------------------------------------------------------
* timing
* ----------------------------------------------------------------------------
* The own offset is read before the test offset goes on. The release follows
* the reference's start-up (1.65 us at worst) and the DAC reference's settling
* to 20 uV (2.29 us at worst), then 132 cycles of search. After done the
* offset and gain are read at gain 10, GAIN is switched to 5, and both are
* read again there.
.param ramp=1 tramp=1u
.param tpre=2u trelease=2.5u
.param tsettle={trelease+14u} tstep={trelease+14.5u} tgain={trelease+15.5u}
.param tback={trelease+16.5u} tstop={trelease+17.3u}

* ----------------------------------------------------------------------------
* test offset on INP
* ----------------------------------------------------------------------------
* Each run moves INP so that the total offset lies near the major carry, less
* the amplifier's own offset read in normal mode before the release. The
* sample's seed picks one of eight positions 1/8 LSB apart between 31 and
* 31.875 LSB, so that some run lands within 1/16 LSB of the 31.5 LSB rounding
* threshold whatever the LSB's spread. Seed 1, which the nominal runs also
* use, sits on the threshold. The LSB is the trim bench's at the corner, for
* the sign that the search takes there.
.param lsb_nominal={vdd < 3.2 ? 0.2731m : (vdd > 3.4 ? 0.2667m : 0.2737m)}
.param carry_side={vdd < 3.2 ? -1 : 1}
.param noise_gain={1 + 20k/2.2k}

* source EMF at VCM, a 10 mV step for the gain at 10, back to VCM at gain 5
Vin     in_src  0       dc {vdd/2+vcm_shift}
+       pwl(0 0 {tramp} {vdd/2+vcm_shift} {tstep} {vdd/2+vcm_shift}
+           {tstep+2n} {vdd/2+vcm_shift+10m} {tback} {vdd/2+vcm_shift+10m}
+           {tback+2n} {vdd/2+vcm_shift})

* 10 MHz clock and reset, 1 ns edges through 100 ohm
Vclk    clk_src 0       pulse(0 {dvdd} 50n 1n 1n 49n 100n)
Rclk    clk_src clk     100
Vrstn   rstn_src 0      pwl(0 0 {trelease} 0 {trelease+1n} {dvdd})
Rrstn   rstn_src rstn   100

* GAIN at 01 (gain 10), then 00 (gain 5)
Vgain1  gain1_src 0     dc 0
Vgain0  gain0_src 0     pwl(0 0 {tramp} {dvdd} {tgain} {dvdd} {tgain+1n} 0)
Rgain1  gain1_src gain1 100
Rgain0  gain0_src gain0 100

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
.tran 1n {tstop} 0 20n

.csparam tpre={tpre} trelease={trelease} tsettle={tsettle} tstep={tstep}
.csparam tgain={tgain} tback={tback} tstop={tstop}
.csparam lsb_nominal={lsb_nominal} carry_side={carry_side} noise_gain={noise_gain}

.control
save out vcm inp in dvdd done saturated rstn short sign trim5 trim4 trim3 trim2 trim1 trim0
save xdut.pdac

* ---------------------------------------------------------------- own offset
* code zero in normal mode and INP at VCM
stop when time > $&tpre
run
let from_pre = tpre - 0.5u
meas tran out_pre  avg v(out)  from=$&from_pre to=$&tpre
meas tran vcm_pre  avg v(vcm)  from=$&from_pre to=$&tpre
let own_offset = (out_pre - vcm_pre) / noise_gain
let position = 31.5 + (($seed + 3) % 8 - 4) / 8
let test_offset = carry_side * position * lsb_nominal - own_offset
alter vinp dc = $&test_offset
delete all
resume

* ---------------------------------------------------------------- windows
let to_post   = tstep
let from_step = tgain - 0.5u
let to_step   = tgain
let from_x5   = tback - 0.3u
let to_x5     = tback
let from_back = tstop - 0.3u

* gain 10, IN at VCM, then 10 mV above it
meas tran out_post avg v(out)  from=$&tsettle  to=$&to_post
meas tran vcm_post avg v(vcm)  from=$&tsettle  to=$&to_post
meas tran in_post  avg v(in)   from=$&tsettle  to=$&to_post
meas tran inp_post avg v(inp)  from=$&tsettle  to=$&to_post
meas tran out_step avg v(out)  from=$&from_step to=$&to_step
meas tran in_step  avg v(in)   from=$&from_step to=$&to_step

* gain 5, IN 10 mV above VCM, then back at VCM
meas tran out_x5   avg v(out)  from=$&from_x5   to=$&to_x5
meas tran vcm_x5   avg v(vcm)  from=$&from_x5   to=$&to_x5
meas tran in_x5    avg v(in)   from=$&from_x5   to=$&to_x5
meas tran out_back avg v(out)  from=$&from_back to=$&tstop
meas tran vcm_back avg v(vcm)  from=$&from_back to=$&tstop
meas tran in_back  avg v(in)   from=$&from_back to=$&tstop

* ---------------------------------------------------------------- search time and final code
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
meas tran sat_end   find v(saturated) at=$&to_post

* A breakpoint that never fired would leave INP at VCM for the whole search.
if abs(inp_post - vcm_post - test_offset) > 1u
  echo "ERROR: test offset not applied before the search"
  quit 1
end

* The offset window must find the amplifier calibrated and in normal mode.
if t_done > tsettle
  echo "ERROR: done rose at $&t_done s, after the offset window opened"
  quit 1
end

* ---------------------------------------------------------------- figures
let gain = (out_step - out_post) / (in_step - in_post)
let gain_x5 = (out_x5 - out_back) / (in_x5 - in_back)
let gain_db = 20 * log10(abs(gain))
let gain_cal_x5_db = 20 * log10(abs(gain_x5))
let test_offset_lsb = carry_side * position
let test_offset_mv = 1000 * test_offset
let offset_pre_mv = 1000 * abs(out_pre - vcm_pre) / abs(gain)
let offset_mv = 1000 * abs(out_post - vcm_post) / abs(gain)
let offset_x5_mv = 1000 * abs(out_back - vcm_back) / abs(gain_x5)
let cycles = (t_done - t_release) / 100n
let magnitude = 32*(bit5 gt threshold) + 16*(bit4 gt threshold) + 8*(bit3 gt threshold) + 4*(bit2 gt threshold) + 2*(bit1 gt threshold) + (bit0 gt threshold)
let code = magnitude * (2*(sign_end gt threshold) - 1)
let saturated_end = sat_end gt threshold

* PDAC at the end of each reset phase, where the integration starts: its
* largest distance from the value after done. The steering edges of the
* previous decision come one reset phase before.
meas tran pdac_end avg v(xdut.pdac) from=$&tsettle to=$&to_post
let pdac_error = 0
let decision = 1
while decision le 8
  meas tran pdac_handover find v(xdut.pdac) when v(short)=$&threshold rise=$&decision
  if abs(pdac_handover - pdac_end) gt pdac_error
    let pdac_error = abs(pdac_handover - pdac_end)
  end
  let decision = decision + 1
end
let pdac_error_uv = 1e6 * pdac_error

echo "test_offset_lsb = $&test_offset_lsb"
echo "test_offset_mv = $&test_offset_mv"
echo "offset_pre_mv = $&offset_pre_mv"
echo "offset_mv = $&offset_mv"
echo "gain_db = $&gain_db"
echo "offset_x5_mv = $&offset_x5_mv"
echo "gain_cal_x5_db = $&gain_cal_x5_db"
echo "cycles = $&cycles"
echo "code = $&code"
echo "saturated = $&saturated_end"
echo "pdac_error_uv = $&pdac_error_uv"
.endc
.end
