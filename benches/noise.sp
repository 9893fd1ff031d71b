bertrim noise -- input-referred noise at 1 MHz and 10 kHz
* ============================================================================
* noise.sp -- noise at 1 MHz and 10 kHz referred to the IN pin
* ============================================================================
.include fixture.spice
.include controls.spice
.include taps.spice

Vin     in_src   0  dc {vdd/2+vcm_shift} ac 1

* rppd check, a 2 kohm input unit against an ideal 2 kohm
Xrcheck rcheck   0  0  rppd  w=2u  l=15.2u
Icheck  0        rcheck  dc 0 ac 0
Rideal  rideal   0  2k
Iideal  0        rideal  dc 0 ac 0

.control
* rppd must make thermal noise, or the figures below would read low
noise v(rcheck) Icheck lin 1 1e6 1e6
let rppd_noise = onoise_spectrum
set rppd_noise = "$&rppd_noise"
noise v(rideal) Iideal lin 1 1e6 1e6
let rppd_ratio = $rppd_noise/onoise_spectrum
set rppd_ratio = "$&rppd_ratio"
echo "rppd noise against an ideal resistor: $rppd_ratio"
if $rppd_ratio < 0.8
  echo "ERROR: rppd thermal noise missing, ratio $rppd_ratio"
  quit 1
end

* code zero and both ends of the trim range, at every gain setting
* At full scale every DAC unit feeds the first-stage load and adds its own
* drain noise, so each setting's figure is the worst of the three codes.
set gains = ( 10 5 20 40 )
set codes = ( 0 63 -63 )
set previous = "$curplot"

* The mixer's 200 ohm is made noiseless, so only the amplifier is counted.
alter Rsrc noisy=0

* Settings and codes go onto the static control sources with alter, because
* a reset would reload the circuit and bring the source's noise back.
set en_low_worst = 0
foreach setting $gains
  set en_worst = 0
  foreach code $codes
    let dv = @vdvdd[dc]
    foreach tap 5 10 20 40
      if $tap = $setting
        alter vtap$tap dc = $&dv
        alter vtapb$tap dc = 0
      else
        alter vtap$tap dc = 0
        alter vtapb$tap dc = $&dv
      end
    end
    let code = $code
    source $ROOT/benches/set_code.ngs
    if $setting = 10
      set sweep = ( dec 1 10k 1e6 )
    else
      set sweep = ( lin 1 1e6 1e6 )
    end
    ac $sweep
    strcmp stale "$curplot" "$previous"
    if $stale = 0
      echo "ERROR: no small-signal run at gain $setting, code $code"
      quit 1
    end
    set previous = "$curplot"
    let gain_in = mag(v(out)/v(in))
    if $setting = 10
      let gain_top = gain_in[2]
      let gain_low = gain_in[0]
      set gain_low = "$&gain_low"
    else
      let gain_top = gain_in
    end
    set gain_in = "$&gain_top"

    * A sweep adds a plot of integrated noise after the spectra.
    noise v(out) Vin $sweep
    if $setting = 10
      setplot previous
      let en = onoise_spectrum[2]/$gain_in*1e9
      let en_low = onoise_spectrum[0]/$gain_low*1e9
      if $code < 0
        echo "en_code_minus63_nv = $&en"
        echo "en_10k_code_minus63_nv = $&en_low"
      else
        echo "en_code{$code}_nv = $&en"
        echo "en_10k_code{$code}_nv = $&en_low"
      end
      if en_low > $en_low_worst
        set en_low_worst = "$&en_low"
      end
    else
      let en = onoise_spectrum/$gain_in*1e9
    end
    if en > $en_worst
      set en_worst = "$&en"
    end
  end
  if $setting = 10
    echo "en_nv = $en_worst"
    echo "en_10k_nv = $en_low_worst"
  else
    echo "en_x{$setting}_nv = $en_worst"
  end
end

* ----------------------------------------------------------------------------
* noise of one decision, an estimate
* ----------------------------------------------------------------------------
* ngspice's devices are silent in a transient, so the decisions of the
* search see no noise. In reset mode the op-amp is a unity-gain follower, so
* its output noise is its input noise within its bandwidth. Integrating for
* 1 us weights that density by sinc^2 (pi f T). The code is 63, where the DAC
* units add the most, and the sweep starts at 1 kHz, below which the noise
* acts as an offset for the whole search.
let dv = @vdvdd[dc]
alter vnorm dc = 0
alter vnormb dc = $&dv
alter vrst dc = $&dv
alter vrstb dc = 0
let code = 63
source $ROOT/benches/set_code.ngs
set before = "$curplot"
noise v(xdut.xamp.oa) Vin dec 20 1k 100Meg
strcmp stale "$curplot" "$before"
if $stale = 0
  echo "ERROR: no noise sweep in reset mode"
  quit 1
end
* the spectra, one plot before the integrated totals
setplot previous
let window = 1u
let phase = pi * frequency * window
let weighted = onoise_spectrum^2 * (sin(phase) / phase)^2
let power = integ(weighted)
let decision_noise_uv = 1e6 * sqrt(power[length(power) - 1])
echo "decision_noise_uv = $&decision_noise_uv"
.endc
.end
