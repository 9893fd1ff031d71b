bertrim ac -- closed-loop gain and bandwidth at every gain setting
* ============================================================================
* ac.sp -- closed-loop gain and bandwidth in normal mode
* ============================================================================
.include fixture.spice
.include controls.spice
.include taps.spice

Vin     in_src  0  dc {vdd/2+vcm_shift} ac 1

.control
* Every setting is a new operating point. One that does not converge leaves
* the previous plot current, so the plot name is checked after each run.
set gains = ( 10 5 20 40 )
set previous = none
foreach setting $gains
  alterparam gain=$setting
  reset
  ac dec 100 10k 1G
  strcmp stale "$curplot" "$previous"
  if $stale = 0
    echo "ERROR: no small-signal run at gain $setting"
    quit 1
  end
  set previous = "$curplot"

  * gain from the IN pin, and the -3 dB point of the response from the source
  let gain_pin = db(v(out)/v(in))
  let response = db(v(out))
  meas ac gain_low find gain_pin at=10k
  meas ac response_low find response at=10k
  let corner = response_low - 3
  meas ac bw_hz when response = corner fall=1
  let bw_mhz = bw_hz/1e6
  if $setting = 10
    echo "bw_mhz = $&bw_mhz"
  else
    echo "bw_x{$setting}_mhz = $&bw_mhz"
  end
  echo "gain_x{$setting}_db = $&gain_low"
end
.endc
.end
