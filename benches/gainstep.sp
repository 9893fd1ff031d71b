bertrim gainstep -- settling of OUT after GAIN changes
* ============================================================================
* gainstep.sp -- OUT after a GAIN change with a DC input
* ============================================================================
.include fixture.spice

* source EMF 10 mV above VCM, so OUT sits 50 to 400 mV below it, then 60 mV
* above it from trail, so that gain 40 drives OUT into the low rail
.param t40=0.5u t5=3.5u trail=6.5u trecover=7.5u tstop=10.5u
Vin     in_src  0       pwl(0 {vdd/2+vcm_shift+10m} {trail} {vdd/2+vcm_shift+10m}
+                           {trail+1n} {vdd/2+vcm_shift+60m})

* code zero in normal mode, the taps below
.include controls.spice

* taps, 1 ns edges through 100 ohm
* gain 10, then 40 at t40, 5 at t5, 40 at trail and 5 at trecover
Vt5     t5_src  0       pwl(0 0       {t5} 0       {t5+1n} {dvdd}
+                           {trail} {dvdd} {trail+1n} 0 {trecover} 0 {trecover+1n} {dvdd})
Vt10    t10_src 0       pwl(0 {dvdd}  {t40} {dvdd} {t40+1n} 0)
Vt20    t20_src 0       0
Vt40    t40_src 0       pwl(0 0       {t40} 0      {t40+1n} {dvdd} {t5} {dvdd} {t5+1n} 0
+                           {trail} 0 {trail+1n} {dvdd} {trecover} {dvdd} {trecover+1n} 0)
Vtb5    tb5_src 0       pwl(0 {dvdd}  {t5} {dvdd}  {t5+1n} 0
+                           {trail} 0 {trail+1n} {dvdd} {trecover} {dvdd} {trecover+1n} 0)
Vtb10   tb10_src 0      pwl(0 0       {t40} 0      {t40+1n} {dvdd})
Vtb20   tb20_src 0      {dvdd}
Vtb40   tb40_src 0      pwl(0 {dvdd}  {t40} {dvdd} {t40+1n} 0 {t5} 0 {t5+1n} {dvdd}
+                           {trail} {dvdd} {trail+1n} 0 {trecover} 0 {trecover+1n} {dvdd})
Rt5     t5_src  tap5    100
Rt10    t10_src tap10   100
Rt20    t20_src tap20   100
Rt40    t40_src tap40   100
Rtb5    tb5_src tapb5   100
Rtb10   tb10_src tapb10 100
Rtb20   tb20_src tapb20 100
Rtb40   tb40_src tapb40 100

.tran 1n {tstop} 0 20n
.csparam t40={t40} t5={t5} trail={trail} trecover={trecover} tstop={tstop} vdd={vdd}

.control
save out vcm in xdut.xamp.t40h xdut.xamp.t40hb xdut.xamp.t5h
run

* Order of the Miller capacitor's controls against the taps at the first two
* changes: part A (on TB40) must come out after tap 40 has closed, and go in
* before tap 5 closes. Both are read where the gates pass vdd/2.
let half_vdd = vdd / 2
meas tran tap40_on   when v(xdut.xamp.t40h)=$&half_vdd  rise=1
meas tran part_out   when v(xdut.xamp.t40hb)=$&half_vdd fall=1
meas tran part_in    when v(xdut.xamp.t40hb)=$&half_vdd rise=1
meas tran tap5_on    when v(xdut.xamp.t5h)=$&half_vdd   rise=1
let cc_out_lag_ns = 1e9 * (part_out - tap40_on)
let cc_in_lead_ns = 1e9 * (tap5_on - part_in)
echo "cc_out_lag_ns = $&cc_out_lag_ns"
echo "cc_in_lead_ns = $&cc_in_lead_ns"

* The change from the rail must start with OUT there.
let from_rail = trecover - 0.2u
meas tran out_rail avg v(out) from=$&from_rail to=$&trecover
if out_rail gt 0.3
  echo "ERROR: OUT at $&out_rail V before the change from the rail"
  quit 1
end

* Each segment's gain from the IN pin, over its last 0.2 us, must lie in
* the window of its gain row. The settling time of each change is the last
* time OUT lies outside 1 % of its final signal (OUT less VCM), counted from
* the GAIN edge. The windows are 3 us long, longer than the limit, so a slow
* change cannot end unseen.
let gain_change = 0
foreach change 0 1 2 3
  if $change = 0
    set setting = 10
    let t_edge = 0
    let t_next = t40
    let low = 19.8
    let high = 20.2
  end
  if $change = 1
    set setting = 40
    let t_edge = t40
    let t_next = t5
    let low = 31.841
    let high = 32.241
  end
  if $change = 2
    set setting = 5
    let t_edge = t5
    let t_next = trail
    let low = 13.779
    let high = 14.179
  end
  if $change = 3
    set setting = 5
    let t_edge = trecover
    let t_next = tstop
    let low = 13.779
    let high = 14.179
  end

  let from_final = t_next - 0.2u
  meas tran out_final avg v(out) from=$&from_final to=$&t_next
  meas tran vcm_final avg v(vcm) from=$&from_final to=$&t_next
  meas tran in_final  avg v(in)  from=$&from_final to=$&t_next
  let signal_mv = 1000 * (out_final - vcm_final)
  let gain_db = 20 * log10(abs((out_final - vcm_final) / (in_final - vcm_final)))
  echo "GAIN change $change: OUT at $&signal_mv mV from VCM, gain $setting at $&gain_db dB"
  if gain_db lt low
    echo "ERROR: gain $setting settles at $&gain_db dB, below $&low dB"
    quit 1
  end
  if gain_db gt high
    echo "ERROR: gain $setting settles at $&gain_db dB, above $&high dB"
    quit 1
  end

  * the operating point before the first change is settled by construction
  if $change > 0
    let band = 0.01 * abs(out_final - vcm_final)
    let window = (time gt t_edge) * (time le t_next)
    let outside = window * (abs(v(out) - out_final) gt band)
    let settle = vecmax(outside * time) - t_edge
    if vecmax(outside) = 0
      echo "ERROR: OUT did not move on GAIN change $change"
      quit 1
    end
    let settle_us = 1e6 * settle
    echo "GAIN change $change: settled after $&settle_us us"
    if settle > gain_change
      let gain_change = settle
    end
  end
end
let gain_change_us = 1e6 * gain_change
echo "gain_change_us = $&gain_change_us"
.endc
.end
