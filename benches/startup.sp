bertrim startup -- reference start-up from a fast and a slow supply ramp
* ============================================================================
* startup.sp -- supply ramps to half the reference currents
* ============================================================================
.include fixture.spice
.include controls.spice
.include taps.spice

Vin     in_src   0  dc {vdd/2+vcm_shift}

.control
* The beta multiplier's current flows through its source resistor (nr), and
* the CTAT share of the trim DAC reference through its own resistor (nt), so
* each node voltage is proportional to the current of its loop.
save vdd xdut.xamp.xbias.nr xdut.xamp.xbias.nt xdut.xamp.pdac
set nodes = ( nr nt )

* ----------------------------------------------------------------------------
* fast ramp, 1 us
* ----------------------------------------------------------------------------
* The step is held to 50 ns for the settling of PDAC below. At 200 ns the
* time-step error alone left up to 0.16 mV of ringing on PDAC at 2 to 3 us.
alterparam ramp=1
alterparam tramp=1u
reset
tran 10n 30u 0 50n

* An aborted transient leaves a short plot, which must not pass.
let stop = time[length(time) - 1]
if stop < 30u - 1n
  echo "ERROR: 1 us ramp stopped at $&stop s"
  quit 1
end

let delay = 0
foreach node $nodes
  meas tran final_$node avg v(xdut.xamp.xbias.$node) from=25u to=30u
  meas tran early_$node avg v(xdut.xamp.xbias.$node) from=20u to=25u
  let final = final_$node
  let early = early_$node

  * A loop that never starts leaves its node near zero, and a half crossing of
  * that would look like a fast start.
  if final < 0.05
    echo "ERROR: $node not up after the 1 us ramp, $&final V"
    quit 1
  end
  if abs(early - final) > 0.02 * final
    echo "ERROR: $node not settled after the 1 us ramp, $&early V then $&final V"
    quit 1
  end

  let half = final / 2
  let t_up = -1
  meas tran t_up when v(xdut.xamp.xbias.$node)=half rise=1
  if t_up < 0
    echo "ERROR: $node never crosses half its final value in the 1 us ramp"
    quit 1
  end
  if t_up > delay
    let delay = t_up
  end
end
let delay_us = delay * 1e6
set fast_delay = "$&delay_us"

* ----------------------------------------------------------------------------
* DAC gate line, 1 us ramp
* ----------------------------------------------------------------------------
* The calibration turns its first DAC units on about 4.2 us after the start
* of the ramp. 20 uV on PDAC moves the 63 units of full code by 0.012 LSB at
* ss_cold (gm/Id of a unit 9.7 /V) and by less at the other corners.
let pdac_bound = 20u
meas tran pdac_final avg v(xdut.xamp.pdac) from=25u to=30u
meas tran vdd_final  avg v(vdd)       from=25u to=30u
let pdac_vsg = vdd_final - pdac_final
if pdac_vsg < 0.3
  echo "ERROR: PDAC $&pdac_vsg V under vdd, DAC reference not up"
  quit 1
end

* first sample after the last one outside the band
* The figure is late by at most one time step and never early.
let pdac_outside = time * (abs(v(xdut.xamp.pdac) - pdac_final) gt pdac_bound)
let pdac_last = vecmax(pdac_outside)
if pdac_last <= 0
  echo "ERROR: PDAC never leaves its final value, node not saved"
  quit 1
end
if pdac_last > 20u
  echo "ERROR: PDAC not within 20 uV of its final value by 20 us"
  quit 1
end
let pdac_settle = vecmin(time + (time le pdac_last))
let pdac_settle_us = pdac_settle * 1e6
set pdac_figure = "$&pdac_settle_us"

* ----------------------------------------------------------------------------
* slow ramp, 100 us
* ----------------------------------------------------------------------------
* The step may grow to 50 ns on the ramp, which keeps the run short. A loop
* stuck at zero current is a DC state, so the coarse step cannot hide it. At
* 200 ns the extracted core stopped the run near 1.1 V of supply with a time
* step too small.
alterparam tramp=100u
reset
tran 10n 130u 0 50n

let stop = time[length(time) - 1]
if stop < 130u - 1n
  echo "ERROR: 100 us ramp stopped at $&stop s"
  quit 1
end

* A slow ramp that did not take would repeat the fast one and pass.
meas tran vdd_mid find v(vdd) at=50u
meas tran vdd_end find v(vdd) at=130u
if abs(vdd_mid / vdd_end - 0.5) > 0.05
  echo "ERROR: supply at $&vdd_mid V halfway up the 100 us ramp"
  quit 1
end

let slow_delay = 0
foreach node $nodes
  meas tran final_$node avg v(xdut.xamp.xbias.$node) from=125u to=130u
  meas tran early_$node avg v(xdut.xamp.xbias.$node) from=120u to=125u
  let final = final_$node
  let early = early_$node

  if final < 0.05
    echo "ERROR: $node not up after the 100 us ramp, $&final V"
    quit 1
  end
  if abs(early - final) > 0.02 * final
    echo "ERROR: $node not settled after the 100 us ramp, $&early V then $&final V"
    quit 1
  end

  * counted from the end of the ramp, zero when the loop is up by then
  let half = final / 2
  meas tran ramp_end_$node find v(xdut.xamp.xbias.$node) at=100u
  let ramp_end = ramp_end_$node
  if ramp_end < half
    let t_up = -1
    meas tran t_up when v(xdut.xamp.xbias.$node)=half rise=1 td=100u
    if t_up < 0
      echo "ERROR: $node never crosses half its final value after the 100 us ramp"
      quit 1
    end
    if t_up - 100u > slow_delay
      let slow_delay = t_up - 100u
    end
  end
end
let slow_delay_us = slow_delay * 1e6

echo "delay_us = $fast_delay"
echo "pdac_settle_us = $pdac_figure"
echo "slow_delay_us = $&slow_delay_us"
.endc
.end
