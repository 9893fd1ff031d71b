bertrim drift -- trimmed offset drift after a 27 C code search
* ============================================================================
* drift.sp -- offset drift of the trimmed amplifier, -40 to 85 C
* ============================================================================
.include fixture.spice
.include controls.spice
.include taps.spice

* Direct Newton fails on the comparator's latches in some mismatch samples,
* and once it has failed gmin and source stepping failed too (tt sample 2), so
* every operating point starts with gmin stepping.
.option noopiter

* source EMF at VCM
Vin     in_src  0       dc {vdd/2+vcm_shift}

.control
save out vcm

* This bench sweeps temperature itself. Every reset restores the corner's
* temperature, so the option is set again after each one.
set previous = none

* ----------------------------------------------------------------------------
* code search at 27 C, normal mode
* ----------------------------------------------------------------------------
* Bisection on the signed code. A positive code pulls OUT down, so a high OUT
* moves the lower end up. Seven steps leave two neighbours out of 127 codes.
alterparam mode=0
let low  = -63
let high = 63
let step = 0
while high - low > 1
  if step >= 8
    echo "ERROR: code search did not close in 8 steps"
    quit 1
  end
  let middle = floor((low + high) / 2)
  alterparam code=$&middle
  reset
  option temp=27
  op
  strcmp stale "$curplot" "$previous"
  if $stale = 0
    echo "ERROR: no operating point at code $&middle"
    quit 1
  end
  set previous = "$curplot"
  let error = v(out) - v(vcm)
  if error > 0
    let low = middle
  else
    let high = middle
  end
  let step = step + 1
end

* nearer of the two neighbours
set ends = ( $&low $&high )
set errors = ( )
foreach code $ends
  alterparam code=$code
  reset
  option temp=27
  op
  strcmp stale "$curplot" "$previous"
  if $stale = 0
    echo "ERROR: no operating point at code $code"
    quit 1
  end
  set previous = "$curplot"
  let error = 1000 * (v(out) - v(vcm))
  set errors = ( $errors "$&error" )
end
let error_low  = $errors[1]
let error_high = $errors[2]
let code = high
if abs(error_low) < abs(error_high)
  let code = low
end
echo "code = $&code"

* ----------------------------------------------------------------------------
* trimmed offset at three temperatures
* ----------------------------------------------------------------------------
* Input-referred as the output offset over the gain of 10 from the IN pin, in uV.
alterparam code=$&code
reset
set temperatures = ( -40 27 85 )
set offsets = ( )
foreach temperature $temperatures
  option temp=$temperature
  op
  strcmp stale "$curplot" "$previous"
  if $stale = 0
    echo "ERROR: no operating point at $temperature C"
    quit 1
  end
  set previous = "$curplot"
  let offset = 1e6 * (v(out) - v(vcm)) / 10
  if abs(offset) > 5000
    echo "ERROR: output not trimmed at $temperature C, offset $&offset uV"
    quit 1
  end
  set offsets = ( $offsets "$&offset" )
end
let offset_cold_uv = $offsets[1]
let offset_room_uv = $offsets[2]
let offset_hot_uv  = $offsets[3]

* larger slope of the two spans
let slope_hot  = abs(offset_hot_uv - offset_room_uv) / 58
let slope_cold = abs(offset_room_uv - offset_cold_uv) / 67
let uv_per_c = slope_hot
if slope_cold > slope_hot
  let uv_per_c = slope_cold
end

echo "offset_cold_uv = $&offset_cold_uv"
echo "offset_room_uv = $&offset_room_uv"
echo "offset_hot_uv = $&offset_hot_uv"
echo "uv_per_c = $&uv_per_c"
.endc
.end
