bertrim gainstep -- settling of OUT after GAIN changes
* ============================================================================
* gainstep.sp -- OUT after a GAIN change with a DC input
* ============================================================================
.include fixture.spice

* source EMF 10 mV above VCM, so OUT sits 50 to 400 mV below it
Vin     in_src  0       dc {vdd/2+vcm_shift+10m}

* code zero in normal mode, the taps below
.include controls.spice

* taps, 1 ns edges through 100 ohm: gain 10, then 40 at t40, then 5 at t5
.param t40=0.5u t5=3.5u tstop=6.5u
Vt5     t5_src  0       pwl(0 0       {t5} 0       {t5+1n} {dvdd})
Vt10    t10_src 0       pwl(0 {dvdd}  {t40} {dvdd} {t40+1n} 0)
Vt20    t20_src 0       0
Vt40    t40_src 0       pwl(0 0       {t40} 0      {t40+1n} {dvdd} {t5} {dvdd} {t5+1n} 0)
Vtb5    tb5_src 0       pwl(0 {dvdd}  {t5} {dvdd}  {t5+1n} 0)
Vtb10   tb10_src 0      pwl(0 0       {t40} 0      {t40+1n} {dvdd})
Vtb20   tb20_src 0      {dvdd}
Vtb40   tb40_src 0      pwl(0 {dvdd}  {t40} {dvdd} {t40+1n} 0 {t5} 0 {t5+1n} {dvdd})
Rt5     t5_src  tap5    100
Rt10    t10_src tap10   100
Rt20    t20_src tap20   100
Rt40    t40_src tap40   100
Rtb5    tb5_src tapb5   100
Rtb10   tb10_src tapb10 100
Rtb20   tb20_src tapb20 100
Rtb40   tb40_src tapb40 100

.tran 1n {tstop} 0 20n
.csparam t40={t40} t5={t5} tstop={tstop}

.control
save out vcm
run

* The settling time of each change is the last time OUT lies outside 1 % of
* its final signal (OUT less VCM), counted from the GAIN edge. The windows
* are 3 us long, longer than the limit, so a slow change cannot end unseen.
let gain_change = 0
foreach change 1 2
  if $change = 1
    let t_edge = t40
    let t_next = t5
  else
    let t_edge = t5
    let t_next = tstop
  end
  let from_final = t_next - 0.2u
  meas tran out_final avg v(out) from=$&from_final to=$&t_next
  meas tran vcm_final avg v(vcm) from=$&from_final to=$&t_next
  let band = 0.01 * abs(out_final - vcm_final)
  let window = (time gt t_edge) * (time le t_next)
  let outside = window * (abs(v(out) - out_final) gt band)
  let settle = vecmax(outside * time) - t_edge
  if vecmax(outside) = 0
    echo "ERROR: OUT did not move on GAIN change $change"
    quit 1
  end
  let signal_mv = 1000 * (out_final - vcm_final)
  echo "GAIN change $change: OUT at $&signal_mv mV from VCM"
  if settle > gain_change
    let gain_change = settle
  end
end
let gain_change_us = 1e6 * gain_change
echo "gain_change_us = $&gain_change_us"
.endc
.end
