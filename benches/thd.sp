bertrim thd -- distortion at 1 MHz and 1 Vpp output
* ============================================================================
* thd.sp -- distortion at 1 MHz and 1 Vpp output
* ============================================================================
.include fixture.spice
.include controls.spice
.include taps.spice

.param amplitude=55m
Vin     in_src   0  dc {vdd/2+vcm_shift} ac 1 sin({vdd/2+vcm_shift} {amplitude} 1Meg)

.control
* input amplitude for 0.5 V peak at the output
ac lin 1 1e6 1e6
let gain_src = mag(v(out))
let drive = 0.5/gain_src
set drive = "$&drive"
alterparam amplitude = $drive
reset

* five periods to settle, then eight analysed on a uniform 1 ns grid
tran 1n 13u 5u 1n
linearize v(out)

* The grid ends on the phase it starts with, so the last point is dropped, and
* the mean is taken out before the harmonics are read.
let last = length(time) - 2
let phase = 2*pi*1e6*time[0,last]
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
let thd_dbc = 10*log10(harmonics)-20*log10(fundamental)
echo "output swing: $&swing_vpp Vpp"
echo "thd_dbc = $&thd_dbc"
.endc
.end
