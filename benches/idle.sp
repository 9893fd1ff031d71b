bertrim idle -- supply current in normal mode
* ============================================================================
* idle.sp -- average vdd current in normal mode
* ============================================================================
.include fixture.spice
.include controls.spice

Vin     in_src   0  dc {vdd/2}

.control
* Supplies ramp from zero so that every latch settles from a real start-up
* instead of an undecided operating point.
alterparam ramp=1
reset
tran 20n 20u
meas tran idd_avg avg i(vvdd) from=15u to=20u
meas tran out_end find v(out) at=20u
let idd_ma = -idd_avg*1e3
echo "output at the end of the run: $&out_end V"
echo "idd_ma = $&idd_ma"
.endc
.end
