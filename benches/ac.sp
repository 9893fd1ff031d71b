bertrim ac -- closed-loop gain and bandwidth at every gain setting
* ============================================================================
* ac.sp -- closed-loop gain, bandwidth and output resistance in normal mode
* ============================================================================
.include fixture.spice
.include controls.spice
.include taps.spice

Vin     in_src  0  dc {vdd/2+vcm_shift} ac 1

* Direct Newton fails at every setting and gmin stepping finds the point, so
* each operating point starts there.
.option noopiter

* resistive load, 20 kohm beside the fixture's 2 pF
* It returns to its own ideal source at the common-mode level, not to the
* VCM pin, because VCM's 500 ohm source also feeds the op-amp's input. It is
* a conductance, zero in the open runs, which the control script alters.
.param rload=20k
Vload   load_ref 0  dc {vdd/2+vcm_shift}
Gload   out  load_ref  out  load_ref  0

.csparam rload={rload}

.control
* Every setting is a new operating point. One that does not converge leaves
* the previous plot current, so the plot name is checked after each run.
set gains = ( 10 5 20 40 )
set previous = none
foreach setting $gains

  * open, 2 pF only
  alterparam gain=$setting
  reset
  ac dec 100 10k 1G
  strcmp stale "$curplot" "$previous"
  if $stale = 0
    echo "ERROR: no small-signal run at gain $setting"
    quit 1
  end
  set previous = "$curplot"
  set open_run = "$curplot"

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

  * loaded, at 10 kHz alone
  * The alter needs no reset, and the next reset drops it.
  let conductance = 1 / rload
  alter gload gain = $&conductance
  ac lin 1 10k 10k
  strcmp stale "$curplot" "$previous"
  if $stale = 0
    echo "ERROR: no small-signal run into the load at gain $setting"
    quit 1
  end
  set previous = "$curplot"

  * Thevenin source at OUT from the open and loaded responses at 10 kHz
  let open = {$open_run}.v(out)[0] / {$open_run}.v(in)[0]
  let loaded = v(out) / v(in)
  let omega = 2 * pi * real(frequency)
  let admittance_open = j(omega * 2p)
  let admittance_loaded = admittance_open + 1 / rload
  let zout = (open - loaded) / (loaded * admittance_loaded - open * admittance_open)
  let emf = open * (1 + zout * admittance_open)
  let rout_ohm = real(zout)
  if rout_ohm le 0
    echo "ERROR: the load did not reach OUT at gain $setting"
    quit 1
  end
  let gain_load_db = db(loaded)
  echo "gain_x{$setting}_load_db = $&gain_load_db"
  echo "rout_x{$setting}_ohm = $&rout_ohm"

  * Computed from the Thevenin source, not simulated: 10 kohm beside the 2 pF.
  let admittance_10k = admittance_open + 1 / 10k
  let gain_10k_db = db(emf / (1 + zout * admittance_10k))
  echo "gain_x{$setting}_10k_db = $&gain_10k_db"
end
.endc
.end
