bertrim idle -- supply current in normal mode
* ============================================================================
* idle.sp -- average vdd current in normal mode
* ============================================================================
.include fixture.spice
.include controls.spice
.include taps.spice

* A relative tolerance of 3e-3 gave the same current and output as 1e-4.
.option reltol=3e-3

Vin     in_src   0  dc {vdd/2+vcm_shift}

.control
* Supplies ramp from zero so that every latch settles from a real start-up
* instead of an undecided operating point.
alterparam ramp=1
reset
tran 20n 20u
meas tran idd_avg avg i(vvdd) from=15u to=20u
meas tran out_end avg v(out) from=15u to=20u
meas tran vcm_end avg v(vcm) from=15u to=20u
let idd_ma = -idd_avg*1e3
let out_error_mv = 1000*(out_end - vcm_end)
echo "output at the end of the run: $&out_end V"
echo "idd_ma = $&idd_ma"
echo "out_error_mv = $&out_error_mv"

* A dead or railed amplifier can draw a plausible current, so OUT must sit
* near VCM. The row runs without mismatch, where OUT is within a millivolt.
if abs(out_error_mv) > 10
  echo "ERROR: OUT is $&out_error_mv mV from VCM in normal mode"
  quit 1
end
.endc
.end
