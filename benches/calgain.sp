bertrim calgain -- whole circuit, calibration with GAIN changed during the search
* ============================================================================
* calgain.sp -- calibration with GAIN at 01, 11 and 01 again during the search
* ============================================================================
.include calibration.spice

.param tstop={tgain}

* ----------------------------------------------------------------------------
* GAIN edges
* ----------------------------------------------------------------------------
* Decision d (0 the sign, 1 to 6 the bits from the MSB, 7 the rounding)
* integrates from trelease + 0.75 us + d * 1.6 us for 1 us, so each edge sits
* 0.5 us into an integration. At the nominal test offset decisions 1 and 6
* try codes 32 and 31, half an LSB either side of the null, where a disturbed
* decision changes the code.
.param tup={trelease + 1.25u + 1*1.6u} tdown={trelease + 1.25u + 6*1.6u}

* source EMF at VCM, a 10 mV step for the gain
Vin     in_src  0       dc {vdd/2+vcm_shift}
+       pwl(0 0 {tramp} {vdd/2+vcm_shift} {tstep} {vdd/2+vcm_shift}
+           {tstep+2n} {vdd/2+vcm_shift+10m})

* GAIN at 01 (gain 10), 11 (gain 40) from tup, 01 again from tdown
Vgain1  gain1_src 0     pwl(0 0 {tup} 0 {tup+1n} {dvdd} {tdown} {dvdd} {tdown+1n} 0)
Vgain0  gain0_src 0     pwl(0 0 {tramp} {dvdd})
Rgain1  gain1_src gain1 100
Rgain0  gain0_src gain0 100

.tran 1n {tstop} 0 20n
.csparam tup={tup} tdown={tdown}

.control
save short rst cmpclk

* the nominal runs' position, on the rounding threshold
let position = 31.5
source $ROOT/benches/calibration_start.ngs

* Each GAIN edge must fall inside an integration: S_short on, S_rst off and
* the comparator clock low.
foreach edge tup tdown
  let t_edge = $edge
  meas tran threshold_edge find v(dvdd) at=$&t_edge
  meas tran short_edge  find v(short)  at=$&t_edge
  meas tran rst_edge    find v(rst)    at=$&t_edge
  meas tran clock_edge  find v(cmpclk) at=$&t_edge
  let integrating = (short_edge gt threshold_edge / 2) * (rst_edge lt threshold_edge / 2) * (clock_edge lt threshold_edge / 2)
  if integrating = 0
    echo "ERROR: GAIN edge at $&t_edge s outside an integration"
    quit 1
  end
end

source $ROOT/benches/calibration_read.ngs
.endc
.end
