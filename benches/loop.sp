bertrim loop -- phase margin of the closed loop at every gain setting
* ============================================================================
* loop.sp -- closed-loop gain by Tian's method, every gain setting
* ============================================================================
.param loop_norm=1 loop_rst=0 loop_gain=10
.include loop_break.spice

.control
set gains = ( 10 5 20 40 )
foreach setting $gains
  alterparam loop_gain=$setting
  reset
  source $ROOT/benches/tian.ngs
  if $setting = 10
    echo "pm_deg = $&pm_deg"
  else
    echo "pm_x{$setting}_deg = $&pm_deg"
  end
end
.endc
.end
