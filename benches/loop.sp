bertrim loop -- phase margin of the gain-10 loop
* ============================================================================
* loop.sp -- gain-10 loop gain by Tian's method
* ============================================================================
.param loop_norm=1 loop_rst=0
.include loop_break.spice
.end
