bertrim calibrate -- whole circuit, start-up calibration with the logic
* ============================================================================
* calibrate.sp -- whole circuit, supply ramp to calibrated offset
* ============================================================================
.include calibration.spice

* After the gain at 10, GAIN is switched to 5, and the offset and gain are
* read again there.
.param tback={trelease+16.5u} tstop={trelease+17.3u}

* source EMF at VCM, a 10 mV step for the gain at 10, back to VCM at gain 5
Vin     in_src  0       dc {vdd/2+vcm_shift}
+       pwl(0 0 {tramp} {vdd/2+vcm_shift} {tstep} {vdd/2+vcm_shift}
+           {tstep+2n} {vdd/2+vcm_shift+10m} {tback} {vdd/2+vcm_shift+10m}
+           {tback+2n} {vdd/2+vcm_shift})

* GAIN at 01 (gain 10), then 00 (gain 5)
Vgain1  gain1_src 0     dc 0
Vgain0  gain0_src 0     pwl(0 0 {tramp} {dvdd} {tgain} {dvdd} {tgain+1n} 0)
Rgain1  gain1_src gain1 100
Rgain0  gain0_src gain0 100

.tran 1n {tstop} 0 20n
.csparam tback={tback} tstop={tstop}

.control
save short xdut.pdac

* The sample's seed picks one of eight positions 1/8 LSB apart between 31
* and 31.875 LSB, so that some run lands within 1/16 LSB of the 31.5 LSB
* rounding threshold whatever the LSB's spread. Seed 1, which the nominal
* runs also use, sits on the threshold.
let position = 31.5 + (($seed + 3) % 8 - 4) / 8
source $ROOT/benches/calibration_start.ngs
source $ROOT/benches/calibration_read.ngs

* ---------------------------------------------------------------- gain 5
* IN 10 mV above VCM, then back at VCM
let from_x5   = tback - 0.3u
let to_x5     = tback
let from_back = tstop - 0.3u
meas tran out_x5   avg v(out)  from=$&from_x5   to=$&to_x5
meas tran vcm_x5   avg v(vcm)  from=$&from_x5   to=$&to_x5
meas tran in_x5    avg v(in)   from=$&from_x5   to=$&to_x5
meas tran out_back avg v(out)  from=$&from_back to=$&tstop
meas tran vcm_back avg v(vcm)  from=$&from_back to=$&tstop
meas tran in_back  avg v(in)   from=$&from_back to=$&tstop
let gain_x5 = (out_x5 - out_back) / (in_x5 - in_back)
let gain_cal_x5_db = 20 * log10(abs(gain_x5))
let offset_x5_mv = 1000 * abs(out_back - vcm_back) / abs(gain_x5)

* ---------------------------------------------------------------- DAC reference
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

echo "offset_x5_mv = $&offset_x5_mv"
echo "gain_cal_x5_db = $&gain_cal_x5_db"
echo "pdac_error_uv = $&pdac_error_uv"

* The offset at gain 5 counts only if GAIN reached the taps.
if gain_cal_x5_db lt 13.779
  echo "ERROR: gain $&gain_cal_x5_db dB after GAIN went to 5, below 13.779 dB"
  quit 1
end
if gain_cal_x5_db gt 14.179
  echo "ERROR: gain $&gain_cal_x5_db dB after GAIN went to 5, above 14.179 dB"
  quit 1
end
.endc
.end
