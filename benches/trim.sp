bertrim trim -- trim DAC range and step at the op-amp input
* ============================================================================
* trim.sp -- trim range, LSB and major-carry step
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
save xdut.xamp.oa vcm

* reset mode, so the op-amp output less VCM is the offset of the unity-gain
* follower. OUT sits behind the string and a sense switch and is not read.
alterparam mode=1

* offsets in mV, in the order of the list
* Each code gets its own operating point. A point that does not converge leaves
* the previous plot current, so the plot name is checked after every op.
set codes = ( 0 31 32 63 -31 -32 -63 )
set offsets = ( )
set previous = none
foreach code $codes
  alterparam code=$code
  reset
  op
  strcmp stale "$curplot" "$previous"
  if $stale = 0
    echo "ERROR: no operating point at code $code"
    quit 1
  end
  set previous = "$curplot"
  let offset = 1000 * (v(xdut.xamp.oa) - v(vcm))
  if abs(offset) > 200
    echo "ERROR: follower not settled at code $code, offset $&offset mV"
    quit 1
  end
  set offsets = ( $offsets "$&offset" )
end

let zero       = $offsets[1]
let pos31      = $offsets[2]
let pos32      = $offsets[3]
let pos63      = $offsets[4]
let neg31      = $offsets[5]
let neg32      = $offsets[6]
let neg63      = $offsets[7]

* range and LSB for each sign
let range_pos  = abs(pos63 - zero)
let range_neg  = abs(neg63 - zero)
let range_mv   = range_pos
if range_neg < range_pos
  let range_mv = range_neg
end
let lsb_pos_mv = range_pos / 63
let lsb_neg_mv = range_neg / 63

* step from 31 to 32 against the sign's own LSB
let dnl_pos    = abs(pos32 - pos31) / lsb_pos_mv - 1
let dnl_neg    = abs(neg32 - neg31) / lsb_neg_mv - 1
let dnl_carry_lsb = abs(dnl_pos)
if abs(dnl_neg) > abs(dnl_pos)
  let dnl_carry_lsb = abs(dnl_neg)
end

echo "range_mv = $&range_mv"
echo "lsb_pos_mv = $&lsb_pos_mv"
echo "lsb_neg_mv = $&lsb_neg_mv"
echo "dnl_carry_lsb = $&dnl_carry_lsb"

* A positive code must pull OUT down. A reversed sign would drive calibration to
* full scale, so the run fails after printing its figures.
if pos63 > zero
  echo "ERROR: positive code raises OUT, sign steering reversed"
  quit 1
end
if neg63 < zero
  echo "ERROR: negative code lowers OUT, sign steering reversed"
  quit 1
end
.endc
.end
