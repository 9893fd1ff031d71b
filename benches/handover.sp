bertrim handover -- decision sequence of one calibration step against the closed-loop null
* ============================================================================
* handover.sp -- decision sequence against the closed-loop null
* ============================================================================
.include fixture.spice

* source EMF at VCM
Vin      in_src   0        dc {vdd/2}

* static logic levels, set by the control script
Vtrim5   trim5    0        0
Vtrim4   trim4    0        0
Vtrim3   trim3    0        0
Vtrim2   trim2    0        0
Vtrim1   trim1    0        0
Vtrim0   trim0    0        0
Vtrimb5  trimb5   0        {dvdd}
Vtrimb4  trimb4   0        {dvdd}
Vtrimb3  trimb3   0        {dvdd}
Vtrimb2  trimb2   0        {dvdd}
Vtrimb1  trimb1   0        {dvdd}
Vtrimb0  trimb0   0        {dvdd}
Vsign    sign     0        0
Vsignb   signb    0        {dvdd}
Vhalf    half     0        0
Vhalfb   halfb    0        {dvdd}
Vnorm    norm     0        0
Vnormb   normb    0        {dvdd}

* sequenced pins, 1 ns edges through 100 ohm
* They hold reset mode for the static points, and the control script loads the
* decision sequence before the transients.
Vrst     rst_src  0        pwl(0 {dvdd} 1u {dvdd})
Vrstb    rstb_src 0        pwl(0 0 1u 0)
Vshort   sh_src   0        pwl(0 0 1u 0)
Vshortb  shb_src  0        pwl(0 {dvdd} 1u {dvdd})
Vclk     clk_src  0        pwl(0 0 1u 0)
Vclkb    clkb_src 0        pwl(0 {dvdd} 1u {dvdd})
Rrst     rst_src  rst      100
Rrstb    rstb_src rstb     100
Rshort   sh_src   short    100
Rshortb  shb_src  shortb   100
Rclk     clk_src  cmpclk   100
Rclkb    clkb_src cmpclkb  100

.control
save out inp vcm cmpout dvdd

* ---------------------------------------------------------------- setup
* Every vector that must outlive an analysis is made here, in the const plot.
* Each analysis plot is destroyed after use, so a failed analysis leaves const
* current and is caught by the plot-name check.
let dv = 0
let code = 0
let magnitude = 0
let level = 0
let level_bar = 0
let i = 0
let n = 0
let offset = 0
let decision = 0
let t_end = 0
let lo = 0
let hi = 0
let offset_lo = 0
let offset_hi = 0
let k = 0
let offset_k = 0
let offset_below = 0
let offset_above = 0
let lsb = 0
let x0 = 0
let x1 = 0
let e0 = 0
let e1 = 0
let x_null = 0
let x_lo = 0
let x_hi = 0
let x = 0
let seen_high = 0
let seen_low = 0
let decisions_wrong = 0
let expected = 0

op
strcmp stale "$curplot" "const"
if $stale = 0
  echo "ERROR: no operating point at start"
  quit 1
end
let dv = v(dvdd)
destroy all

* ---------------------------------------------------------------- closed-loop null
* Integer bisection on the signed code. The follower offset OUT - INP falls as
* the code rises, so lo keeps a positive offset and hi a negative one.
let lo = -63
let hi = 63
let n = 0
while n < 10
  if n = 0
    let code = lo
  else
    if n = 1
      let code = hi
    else
      let code = floor((lo + hi) / 2)
    end
  end

  source $ROOT/benches/set_code.ngs

  op
  strcmp stale "$curplot" "const"
  if $stale = 0
    echo "ERROR: no operating point at code $&code"
    quit 1
  end
  let offset = v(out) - v(inp)
  destroy all
  if abs(offset) gt 0.2
    echo "ERROR: follower not settled at code $&code"
    quit 1
  end

  if n = 0
    let offset_lo = offset
    if offset_lo le 0
      echo "ERROR: null below code -63"
      quit 1
    end
  else
    if n = 1
      let offset_hi = offset
      if offset_hi ge 0
        echo "ERROR: null above code 63"
        quit 1
      end
    else
      if offset gt 0
        let lo = code
        let offset_lo = offset
      else
        let hi = code
        let offset_hi = offset
      end
    end
  end
  let n = n + 1
  if hi - lo le 1
    let n = 10
  end
end
if hi - lo gt 1
  echo "ERROR: code search did not converge"
  quit 1
end

* the code nearest the null, with its neighbours for the local LSB
if abs(offset_lo) lt abs(offset_hi)
  let k = lo
  let offset_k = offset_lo
  let offset_above = offset_hi
else
  let k = hi
  let offset_k = offset_hi
  let offset_below = offset_lo
end
if abs(k) ge 63
  echo "ERROR: null at the end of the trim range"
  quit 1
end
if k = lo
  let code = k - 1
else
  let code = k + 1
end

source $ROOT/benches/set_code.ngs
op
strcmp stale "$curplot" "const"
if $stale = 0
  echo "ERROR: no operating point at code $&code"
  quit 1
end
let offset = v(out) - v(inp)
destroy all
if k = lo
  let offset_below = offset
else
  let offset_above = offset
end
let lsb = (offset_below - offset_above) / 2
if lsb le 0
  echo "ERROR: trim step has the wrong sign"
  quit 1
end

* ---------------------------------------------------------------- null on INP at code k
* The INP offset that brings OUT to VCM in reset mode, by two secant steps.
let code = k
source $ROOT/benches/set_code.ngs

let x0 = 0
let e0 = offset_k
let x1 = -offset_k
let n = 0
while n < 2
  alter vinp dc = $&x1
  op
  strcmp stale "$curplot" "const"
  if $stale = 0
    echo "ERROR: no operating point on the null search"
    quit 1
  end
  let e1 = v(out) - v(vcm)
  destroy all
  if e1 = e0
    let n = 2
  else
    let x = x1 - e1 * (x1 - x0) / (e1 - e0)
    let x0 = x1
    let e0 = e1
    let x1 = x
    let n = n + 1
  end
end
let x_null = x1
alter vinp dc = 0

* ---------------------------------------------------------------- decision sequence
* One decision slot after the previous one, in 100 ns cycles: decide, 3 reset,
* hand-over, 10 integrate, strobe, decide. The initial point is integrate mode,
* so OUT enters reset from wherever the previous strobe left it.
alter @vrst[pwl]    = [ 0 0 100n 0 101n $&dv 500n $&dv 501n 0 ]
alter @vrstb[pwl]   = [ 0 $&dv 100n $&dv 101n 0 500n 0 501n $&dv ]
alter @vshort[pwl]  = [ 0 $&dv 1n 0 400n 0 401n $&dv 1600n $&dv 1601n 0 ]
alter @vshortb[pwl] = [ 0 0 1n $&dv 400n $&dv 401n 0 1600n 0 1601n $&dv ]
alter @vclk[pwl]    = [ 0 0 1500n 0 1501n $&dv 1600n $&dv 1601n 0 ]
alter @vclkb[pwl]   = [ 0 $&dv 1500n $&dv 1501n 0 1600n 0 1601n $&dv ]

* codes k - 1, k and k + 1 with INP at VCM
* CMPOUT high means OUT was above VCM, which must match a positive offset.
let decisions_wrong = 0
let n = -1
while n le 1
  let code = k + n
  source $ROOT/benches/set_code.ngs

  tran 1n 1700n 0 20n
  strcmp stale "$curplot" "const"
  if $stale = 0
    echo "ERROR: no transient at code $&code"
    quit 1
  end
  let t_end = time[length(time) - 1]
  let decision = v(cmpout)[length(time) - 1] gt dv / 2
  destroy all
  if t_end lt 1.699e-6
    echo "ERROR: transient stopped early at code $&code"
    quit 1
  end

  if n = -1
    let expected = offset_below gt 0
  end
  if n = 0
    let expected = offset_k gt 0
  end
  if n = 1
    let expected = offset_above gt 0
  end
  if decision ne expected
    let decisions_wrong = decisions_wrong + 1
  end
  let n = n + 1
end

* flip point on INP at code k
* Bisection over four LSB either side of the null, which resolves the flip to
* 0.008 LSB and still gives a figure for a hand-over that misses by a few LSB.
let code = k
source $ROOT/benches/set_code.ngs

let x_lo = x_null - 4 * lsb
let x_hi = x_null + 4 * lsb
let seen_high = 0
let seen_low = 0
let n = 0
while n < 10
  let x = (x_lo + x_hi) / 2
  alter vinp dc = $&x
  tran 1n 1700n 0 20n
  strcmp stale "$curplot" "const"
  if $stale = 0
    echo "ERROR: no transient on the flip search"
    quit 1
  end
  let t_end = time[length(time) - 1]
  let decision = v(cmpout)[length(time) - 1] gt dv / 2
  destroy all
  if t_end lt 1.699e-6
    echo "ERROR: transient stopped early on the flip search"
    quit 1
  end
  if decision
    let x_hi = x
    let seen_high = 1
  else
    let x_lo = x
    let seen_low = 1
  end
  let n = n + 1
end
* A search that never saw both decisions has no flip inside its window.
if seen_high = 0
  echo "ERROR: no high decision within four LSB of the null"
  quit 1
end
if seen_low = 0
  echo "ERROR: no low decision within four LSB of the null"
  quit 1
end

* ---------------------------------------------------------------- figures
let flip = (x_lo + x_hi) / 2
let flip_error_lsb = abs(flip - x_null) / lsb
let code_null = k
let lsb_mv = 1000 * lsb
let null_mv = 1000 * x_null
let flip_mv = 1000 * flip
echo "code_null = $&code_null"
echo "lsb_mv = $&lsb_mv"
echo "null_mv = $&null_mv"
echo "flip_mv = $&flip_mv"
echo "flip_error_lsb = $&flip_error_lsb"
echo "decisions_wrong = $&decisions_wrong"
.endc
.end
