bertrim thd -- distortion at 1 Vpp output, three gain settings
* ============================================================================
* thd.sp -- distortion at 1 Vpp output, gains 10 and 5 at 1 MHz, 40 at 2 MHz
* ============================================================================
.include fixture.spice
.include controls.spice
.include taps.spice

.param amplitude=55m frequency=1Meg
Vin     in_src   0  dc {vdd/2+vcm_shift} ac 1 sin({vdd/2+vcm_shift} {amplitude} {frequency})

* time before the analysed window, periods in it, and the longest time step
.param settle=1u window=1 largest=2n
.csparam settle={settle} window={window} largest={largest}

.control
set settings = ( 10 5 40 )
set previous = none
foreach setting $settings
  if $setting = 40
    set frequency = 2e6
  else
    set frequency = 1e6
  end
  alterparam gain=$setting
  alterparam frequency=$frequency
  reset

  * input amplitude for 0.5 V peak at the output
  ac lin 1 $frequency $frequency
  strcmp stale "$curplot" "$previous"
  if $stale = 0
    echo "ERROR: no small-signal run at gain $setting"
    quit 1
  end
  set previous = "$curplot"
  let gain_src = mag(v(out))
  let drive = 0.5/gain_src
  set drive = "$&drive"
  alterparam amplitude = $drive
  reset

  * uniform 1 ns grid over whole periods
  let period = 1/$frequency
  let t_start = settle
  let t_stop = settle + window*period
  set t_stop = "$&t_stop"
  tran 1n $t_stop $&t_start $&largest
  strcmp stale "$curplot" "$previous"
  if $stale = 0
    echo "ERROR: no transient at gain $setting"
    quit 1
  end
  set previous = "$curplot"
  let t_end = time[length(time) - 1]
  if t_end < $t_stop - 1n
    echo "ERROR: transient at gain $setting stopped at $&t_end s"
    quit 1
  end
  linearize v(out)

  * The grid ends on the phase it starts with, so the last point is dropped,
  * and the mean is taken out before the harmonics are read.
  let last = length(time) - 2
  let phase = 2*pi*$frequency*time[0,last]
  let signal = v(out)[0,last] - mean(v(out)[0,last])
  let fundamental = sqrt(mean(signal*sin(phase))^2 + mean(signal*cos(phase))^2)
  let harmonics = 0
  let order = 2
  while order < 10
    let sine = mean(signal*sin(order*phase))
    let cosine = mean(signal*cos(order*phase))
    let harmonics = harmonics + sine^2 + cosine^2
    let order = order + 1
  end
  let swing_vpp = 4*fundamental
  let thd = 10*log10(harmonics)-20*log10(fundamental)
  echo "output swing at gain $setting: $&swing_vpp Vpp"
  if abs(swing_vpp - 1) > 0.05
    echo "ERROR: output swing $&swing_vpp Vpp at gain $setting, not 1 Vpp"
    quit 1
  end
  if $setting = 10
    echo "thd_dbc = $&thd"
  else
    echo "thd_x{$setting}_dbc = $&thd"
  end
end
.endc
.end
