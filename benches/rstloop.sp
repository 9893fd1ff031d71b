bertrim rstloop -- phase margin of the reset follower
* ============================================================================
* rstloop.sp -- reset follower loop gain by Tian's method
* ============================================================================
.param loop_norm=0 loop_rst=1
.include loop_break.spice
.end
