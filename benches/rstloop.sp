bertrim rstloop -- phase margin of the reset follower
* ============================================================================
* rstloop.sp -- reset follower loop gain by Tian's method
* ============================================================================
* The force switch of the selected tap stays on in reset mode, so the string
* loads the follower. Gain 5 loads it most.
.param loop_norm=0 loop_rst=1 loop_gain=5
.include loop_break.spice

.control
source $ROOT/benches/tian.ngs
echo "pm_deg = $&pm_deg"
.endc
.end
