bertrim rstloop -- phase margin of the reset follower
* ============================================================================
* rstloop.sp -- reset follower loop gain by Tian's method
* ============================================================================
* Every tap is off from the release to done, so the follower of the search
* runs without the string and with the whole Miller capacitor.
.param loop_norm=0 loop_rst=1 loop_gain=0
.include loop_break.spice

.control
source $ROOT/benches/tian.ngs
echo "pm_deg = $&pm_deg"
.endc
.end
