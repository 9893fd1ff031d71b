bertrim startup -- reference start-up from the supply ramp
* ============================================================================
* startup.sp -- supply ramp to half the reference current
* ============================================================================
.include fixture.spice
.include controls.spice

Vin     in_src   0  dc {vdd/2}

.control
alterparam ramp=1
reset
tran 10n 30u

* The reference current flows through the rppd source resistor of the beta
* multiplier, so its voltage (node nr) is proportional to that current.
meas tran vnr_final avg v(xdut.xbias.nr) from=25u to=30u
let vnr_half = vnr_final/2
meas tran t_half when v(xdut.xbias.nr)=vnr_half rise=1

* A reference that never starts leaves nr near zero, and a half crossing of
* that would look like a fast start.
if vnr_final < 0.05
  echo "reference did not start, nr at $&vnr_final V"
else
  let delay_us = t_half*1e6
  echo "delay_us = $&delay_us"
end
.endc
.end
