bertrim noise -- input-referred noise at 1 MHz
* ============================================================================
* noise.sp -- noise at 1 MHz referred to the IN pin
* ============================================================================
.include fixture.spice
.include controls.spice

Vin     in_src   0  dc {vdd/2} ac 1

* rppd check, a 2 kohm input unit against an ideal 2 kohm
Xrcheck rcheck   0  0  rppd  w=2u  l=15.2u
Icheck  0        rcheck  dc 0 ac 0
Rideal  rideal   0  2k
Iideal  0        rideal  dc 0 ac 0

.control
* The mixer's 200 ohm is made noiseless, so only the amplifier is counted.
alter Rsrc noisy=0

* gain from the IN pin
ac lin 1 1e6 1e6
let gain_in = mag(v(out)/v(in))
set gain_in = "$&gain_in"

* rppd must make thermal noise, or the figure below would read low
noise v(rcheck) Icheck lin 1 1e6 1e6
let rppd_noise = onoise_spectrum
set rppd_noise = "$&rppd_noise"
noise v(rideal) Iideal lin 1 1e6 1e6
let rppd_ratio = $rppd_noise/onoise_spectrum
set rppd_ratio = "$&rppd_ratio"
echo "rppd noise against an ideal resistor: $rppd_ratio"

noise v(out) Vin lin 1 1e6 1e6
let en_nv = onoise_spectrum/$gain_in*1e9
if $rppd_ratio < 0.8
  echo "rppd thermal noise missing, ratio $rppd_ratio"
else
  echo "en_nv = $&en_nv"
end
.endc
.end
